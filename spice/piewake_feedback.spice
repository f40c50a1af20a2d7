* Piewake capacitive feedback network
.subckt piewake_feedback vdd vss bufout sum out ref settle settle_n en rbias
* Cin side set at typical for 20 dB, two plates of cin_side square
.param cin_side=60.5u

* input and feedback capacitors, top plates on sum
xcin1 sum bufout cap_cmim w={cin_side} l={cin_side}
xcin2 sum bufout cap_cmim w={cin_side} l={cin_side}
xcf sum out cap_cmim w=25.8u l=25.8u

* pseudo-resistor gate replica
* 5 nA from five copies of the rbias device, so pgate settles early in the settle phase
xreplica pgate pgate ref ref sg13_lv_pmos w=20u l=1u
xsink pgate rbias vss vss sg13_lv_nmos w=5u l=1u ng=5

* Pseudo-resistor stack, sum to out
* Four elements keep each under 50 mV at a 200 mV peak output. Each sits in its own
* well with bulk on its out side, and is long and narrow for resistance at ff_1v32_85.
xstack0 sum pgate node1 node1 sg13_lv_pmos w=0.15u l=45u
xstack1 node1 pgate node2 node2 sg13_lv_pmos w=0.15u l=45u
xstack2 node2 pgate node3 node3 sg13_lv_pmos w=0.15u l=45u
xstack3 node3 pgate out out sg13_lv_pmos w=0.15u l=45u

* fast-settle transmission gate across Cf, minimum size for small injection
xsettlen sum settle out vss sg13_lv_nmos w=0.3u l=0.13u
xsettlep sum settle_n out vdd sg13_lv_pmos w=0.3u l=0.13u

* Reference divider, 0.6 of vdd with the switch's drop
* 50 k over 75 k gives 30 k Thevenin and 9.6 uA at 1.2 V.
xtop vdd ref vss rppd w=1u l=186u b=0
xbottom ref divlow vss rppd w=1u l=279u b=0
xpowerdown divlow en vss vss sg13_lv_nmos w=4u l=0.13u
* 10 pF bypass, 0.3 us with the divider
xbypass1 ref vss cap_cmim w=58u l=58u
xbypass2 ref vss cap_cmim w=58u l=58u

* wire loads
cw_pgate pgate vss 3f
cw_node1 node1 vss 1f
cw_node2 node2 vss 1f
cw_node3 node3 vss 1f
cw_divlow divlow vss 2f
.ends
