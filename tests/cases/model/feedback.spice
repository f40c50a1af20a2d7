* feedback network with two input plates, one feedback plate and a two-element stack
.subckt piewake_feedback vdd vss bufout sum out ref settle settle_n en rbias
xcin1 sum bufout cap_cmim w=59.3u l=59.3u
xcin2 bufout sum cap_cmim w=59.3u
+ l=59.3u
xcf sum out cap_cmim w=25.8u l=25.8u
xbypass ref vss cap_cmim w=58u l=58u
xstack0 sum gatea node1 node1 sg13_lv_pmos w=0.15u l=45u
xstack1 node1 gatea out out sg13_lv_pmos w=0.15u l=45u
xsettlen sum settle out vss sg13_lv_nmos w=0.2u l=0.13u
.ends
