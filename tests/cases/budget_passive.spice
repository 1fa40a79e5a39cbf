* stand-in for the analog part: 150 ohm and 306.06 fF (100 ohm at 5.2 GHz)
* on each RF pin, gates at half the pin voltage, 100 ohm loads and 1.5 pF
* across the IF
.subckt downmixer_analog vdda vss rf_p rf_n lo_p lo_n if_p if_n thr_p thr_n
+ gm_en cmp_clk cmp_out
Rp   rf_p port_p 150
Cp   port_p vss 306.06f
Rn   rf_n port_n 150
Cn   port_n vss 306.06f
Egp  rf_gp vss rf_p vss 0.5
Egn  rf_gn vss rf_n vss 0.5
Rl_p vdda if_p 100
Rl_n vdda if_n 100
Cd   if_p if_n 1.5p
Rout cmp_out vss 1meg
.ends downmixer_analog
