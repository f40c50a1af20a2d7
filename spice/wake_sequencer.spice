* Wake sequencer RTL in ngspice, run by d_cosim on Icarus
.subckt wake_sequencer_cosim vdd_dig vss clk rst_n enable gain_high bias_en settle settle_n range range_n ready average params: settle_count=100

* settle_count bits
Vcount7 count7 vss {vdd*(floor(settle_count/128) - 2*floor(settle_count/256))}
Vcount6 count6 vss {vdd*(floor(settle_count/64) - 2*floor(settle_count/128))}
Vcount5 count5 vss {vdd*(floor(settle_count/32) - 2*floor(settle_count/64))}
Vcount4 count4 vss {vdd*(floor(settle_count/16) - 2*floor(settle_count/32))}
Vcount3 count3 vss {vdd*(floor(settle_count/8) - 2*floor(settle_count/16))}
Vcount2 count2 vss {vdd*(floor(settle_count/4) - 2*floor(settle_count/8))}
Vcount1 count1 vss {vdd*(floor(settle_count/2) - 2*floor(settle_count/4))}
Vcount0 count0 vss {vdd*(floor(settle_count/1) - 2*floor(settle_count/2))}

* input bridges
Ainputs [%vd clk vss %vd rst_n vss %vd enable vss %vd gain_high vss
+ %vd count7 vss %vd count6 vss %vd count5 vss %vd count4 vss
+ %vd count3 vss %vd count2 vss %vd count1 vss %vd count0 vss]
+ [d_clk d_rst_n d_enable d_gain_high d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.5n fall_delay=0.5n

* RTL
* Inputs and outputs each go in port order, settle_count MSB first, because ivlng maps ports
* in declaration order and vectors big-endian.
Asequencer [d_clk d_rst_n d_enable d_gain_high d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0]
+ [d_bias_en d_settle d_settle_n d_range d_range_n d_ready d_average] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/wake_sequencer.vvp"] delay=1n

* active-low lines at their reset level until the first clock edge
* ngspice's Icarus interface passes only changes, so a reset held low from t=0 acts at the first
* clock edge, and every output reads 0 until then. That put settle_n and range_n low at the
* operating point, and at ss_1v08_m20 ngspice then found it only by its transient fallback. A
* flip-flop that starts at 1 and clears on the first edge holds both lines high until the RTL's
* reset takes over.
Aboot_zero d_boot_zero boot_low
.model boot_low d_pulldown
Aboot d_boot_zero d_clk null null d_boot null boot_flop
.model boot_flop d_dff ic=1 clk_delay=1n rise_delay=1n fall_delay=1n
Asettle_n_boot [d_settle_n d_boot] d_settle_n_held boot_or
Arange_n_boot [d_range_n d_boot] d_range_n_held boot_or
.model boot_or d_or rise_delay=1n fall_delay=1n

* output bridges
Aoutputs [d_bias_en d_settle d_settle_n_held d_range d_range_n_held d_ready d_average]
+ [bias_en_drive settle_drive settle_n_drive range_drive range_n_drive ready_drive average_drive]
+ output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=2n t_fall=2n

* kit buffers on the digital supply
Xbias_en bias_en bias_en_drive vdd_dig vss sg13g2_buf_1
Xsettle settle settle_drive vdd_dig vss sg13g2_buf_1
Xsettle_n settle_n settle_n_drive vdd_dig vss sg13g2_buf_1
Xrange range range_drive vdd_dig vss sg13g2_buf_1
Xrange_n range_n range_n_drive vdd_dig vss sg13g2_buf_1
Xready ready ready_drive vdd_dig vss sg13g2_buf_1
Xaverage average average_drive vdd_dig vss sg13g2_buf_1

.ends
