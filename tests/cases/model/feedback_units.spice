* Feedback network with two Cf units of unequal size and their range switches
.subckt piewake_feedback vdd vss bufout sum out ref settle settle_n en rbias range range_n
xcin1 sum bufout cap_cmim w=50u l=50u
xcf_main sum out cap_cmim w=18u l=18u
xcf_range sum cfplate cap_cmim w=19u l=19u
xcf_spare sum spareplate cap_cmim w=5u l=5u
xrange_n out range_n cfplate vss sg13_lv_nmos w=0.5u l=0.13u
xrange_p out range cfplate vdd sg13_lv_pmos w=0.5u l=0.13u
xrange_ground cfplate range vss vss sg13_lv_nmos w=0.5u l=0.13u
xspare_ground spareplate en vss vss sg13_lv_nmos w=0.5u l=0.13u
xstack0 sum gate node1 node1 sg13_lv_pmos w=0.15u l=45u
xstack1 node1 gate out out sg13_lv_pmos w=0.15u l=45u
.ends
