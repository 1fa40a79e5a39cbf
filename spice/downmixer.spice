* ============================================================================
* downmixer.spice   mixer macro with its test sequencer
* ============================================================================

.subckt downmixer vdda vddd vss rf_p rf_n lo_p lo_n if_p if_n thr_p thr_n
+ clk rst_n test_en pass done
Xanalog vdda vss rf_p rf_n lo_p lo_n if_p if_n thr_p thr_n gm_en cmp_clk cmp_out
+ downmixer_analog
Xlogic  vddd vss clk rst_n test_en cmp_out gm_en cmp_clk pass done sequencer_io
.ends downmixer
