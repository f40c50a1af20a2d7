* feedback network whose input plates reach bufout through the plate switch
.subckt piewake_feedback vdd vss bufout sum out ref settle settle_n en rbias average
xcin1 sum cinplate cap_cmim w=59.3u l=59.3u
xcin2 cinplate sum cap_cmim w=59.3u l=59.3u
xcf sum out cap_cmim w=25.8u l=25.8u
xbypass ref vss cap_cmim w=58u l=58u
xaverage_n average_n average vss vss sg13_lv_nmos w=0.5u l=0.13u
xplate_n bufout average_n cinplate vss sg13_lv_nmos w=4u l=0.13u
xplate_p bufout average cinplate vdd sg13_lv_pmos w=8u l=0.13u
xplate_r bufout cinplate vss rhigh w=0.5u l=2700u b=0
xstack0 sum gatea node1 node1 sg13_lv_pmos w=0.15u l=45u
xstack1 node1 gatea out out sg13_lv_pmos w=0.15u l=45u
.ends
