* ============================================================================
* sequencer_io.spice   co-simulated sequencer behind kit buffers
* ============================================================================

.subckt sequencer_io vddd vss clk rst_n test_en cmp_out gm_en cmp_clk pass done

* Input buffers
xbuf_clk     clk_in     clk     vddd vss sg13g2_buf_2
xbuf_rst_n   rst_n_in   rst_n   vddd vss sg13g2_buf_2
xbuf_test_en test_en_in test_en vddd vss sg13g2_buf_2
xbuf_cmp_out cmp_out_in cmp_out vddd vss sg13g2_buf_2

* Analog to digital
aclk     [clk_in]     [clk_d]     seq_adc
arst_n   [rst_n_in]   [rst_n_d]   seq_adc
atest_en [test_en_in] [test_en_d] seq_adc
acmp_out [cmp_out_in] [cmp_out_d] seq_adc

* Sequencer in Icarus
* Every run has its own folder, so the path starts at $ROOT. ngspice
* lowercases it, so the sign-off tool and benches/measure/decks.py link the
* file into the run folder under a lowercase name and give ngspice that name.
asequencer [clk_d rst_n_d test_en_d cmp_out_d] [gm_off_d cmp_clk_d pass_d done_d] seq_cosim
.model seq_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=10p

* Digital to analog
agm_off  [gm_off_d]  [gm_off_out]  seq_dac
acmp_clk [cmp_clk_d] [cmp_clk_out] seq_dac
apass    [pass_d]    [pass_out]    seq_dac
adone    [done_d]    [done_out]    seq_dac

* Output drivers
* d_cosim holds its outputs at 0 in the operating point, so the enable
* arrives inverted and a kit inverter restores it. gm_en is high from t = 0.
xinv_gm_en   gm_en   gm_off_out  vddd vss sg13g2_inv_2
xbuf_cmp_clk cmp_clk cmp_clk_out vddd vss sg13g2_buf_2
xbuf_pass    pass    pass_out    vddd vss sg13g2_buf_2
xbuf_done    done    done_out    vddd vss sg13g2_buf_2

* Bridge models
* Both thresholds sit at half of vddd, because an input between them would
* reach Icarus as x. The 100 ps ramps are then shaped by the kit buffers.
.model seq_adc adc_bridge in_low={0.5*vddd} in_high={0.5*vddd}
+ rise_delay=10p fall_delay=10p
.model seq_dac dac_bridge out_low=0 out_high={vddd} out_undef={0.5*vddd}
+ t_rise=100p t_fall=100p

.ends sequencer_io
