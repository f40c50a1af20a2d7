* Piewake capacitive feedback network
.subckt piewake_feedback vdd vss bufout sum out ref settle settle_n en rbias nbias range range_n average
* Cin side set at typical for 20 dB, two plates of cin_side square
.param cin_side=59.3u

* input and feedback capacitors, top plates on sum
* Cf is two units. The 20 dB range uses both and the 26 dB range only xcf_main. The idle unit's
* bottom plate goes to vss, so sum keeps its capacitance and no switch touches sum.
* The units are unequal. With two 18.24u units the 26 dB range read 26.01, 25.99 and 25.82 dB
* at tt, ss and ff against 20.17, 20.17 and 20.02 dB, because the OTA's finite gain costs the
* higher noise gain more. 1% off xcf_main and 3% onto xcf_range put both ranges' spread
* about the middle of their windows (signoff sim gain at each corner).
xcin1 sum cinplate cap_cmim w={cin_side} l={cin_side}
xcin2 sum cinplate cap_cmim w={cin_side} l={cin_side}
xcf_main sum out cap_cmim w=18.15u l=18.15u
xcf_range sum cfplate cap_cmim w=18.53u l=18.53u

* Cin's plate averaging
* Cin stores what its plate carries when the switch across Cf opens, and a tone stored at its peak
* puts about ten times its value on out, which then decays with the stack. From 16 cycles into
* fast settle until one cycle after it, the plate reaches bufout through 8 Mohm alone, so with sum
* held at ref Cin stores bufout averaged with a time constant of about 85 us. The plate switch
* closes one cycle after settle falls, once Cf's switch is open, so its step reaches out as signal
* and not as a stored level. rhigh, because a MOS element there would rectify the tone.
xaverage_p average_n average vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xaverage_n average_n average vss vss sg13_lv_nmos w=0.5u l=0.13u
xplate_n bufout average_n cinplate vss sg13_lv_nmos w=4u l=0.13u
xplate_p bufout average cinplate vdd sg13_lv_pmos w=8u l=0.13u
xplate_r bufout cinplate vss rhigh w=0.5u l=2700u b=0

* load on out in fast settle
* With Cin's plate off bufout, sum no longer loads the follower loop, which then keeps only 27
* degrees at ff_1v32_85. 10 pF on out for the whole phase holds it above 55 degrees in both ranges.
* The plate is held at vss otherwise, so every wake starts from the same charge.
xsettle_load_n out settle loadplate vss sg13_lv_nmos w=0.5u l=0.13u
xsettle_load_p out settle_n loadplate vdd sg13_lv_pmos w=0.5u l=0.13u
xsettle_load_reset loadplate settle_n vss vss sg13_lv_nmos w=0.15u l=0.13u
xsettle_load loadplate vss cap_cmim w=82u l=82u

* range switches on the bottom plate of xcf_range
* closed to out in the 20 dB range, and in power-down, where the sequencer idles at 20 dB
* They touch only out, which the OTA drives, and the plate, so their leakage never reaches sum.
* At 0.5u the gate's resistance in series with the unit bent the unit's current where out passes
* from the NMOS to the PMOS, and at ss_1v08_m20 that left high harmonics of 0.3 pA beside the
* stack's 3.5 pA of distortion, which the model's stack curves cannot hold (signoff run of the
* model). 1u clears it. At 2u the wake deck's power-down operating point at ss_1v08_m20 was found
* only by ngspice's transient fallback (signoff run), and the margin moves by under 0.1 degree.
xrange_n out range_n cfplate vss sg13_lv_nmos w=1u l=0.13u
xrange_p out range cfplate vdd sg13_lv_pmos w=1u l=0.13u
* plate to vss in the 26 dB range
xrange_ground cfplate range vss vss sg13_lv_nmos w=0.5u l=0.13u

* refresh level for the stack gates, and the hold bias one drop below it
* The stack's drop is its gate current times its resistance, and the gate current grows with a
* fast process and with heat. The sink mixes a core copy on nbias, which follows the process,
* with a device on rbias, which follows the leakage of the hot corners. Together they hold the
* drop at 9 to 14 mV at the three corners and keep the stack above 6e9 ohm at ff and -20 C for
* THD. Both diodes carry the one sink current, so the hold level matches pgate at every corner.
* Their 0.15u fingers match the stack elements' width, because a wide replica strayed from them
* by up to 13 times over process, supply and temperature. At ss_1v08_m20 the two drops leave the
* sinks about 20 mV, below saturation, and the stack's drop there was sized with that.
xreplica pgate pgate divref divref sg13_lv_pmos w=14.4u l=1u ng=96
xhold_diode holdbias holdbias pgate pgate sg13_lv_pmos w=14.4u l=1u ng=96
xsink_core holdbias nbias vss vss sg13_lv_nmos w=1.2u l=4u
xsink_leak holdbias rbias vss vss sg13_lv_nmos w=7u l=1u

* pseudo-resistor stack, sum to out
* Each element sits in its own well with bulk on its out side. The two sum-side elements
* share gatea and the two out-side elements share gateb, each gate driven from out.
xstack0 sum gatea node1 node1 sg13_lv_pmos w=0.15u l=45u
xstack1 node1 gatea node2 node2 sg13_lv_pmos w=0.15u l=45u
xstack2 node2 gateb node3 node3 sg13_lv_pmos w=0.15u l=45u
xstack3 node3 gateb out out sg13_lv_pmos w=0.15u l=45u

* gate bootstrap from out
* gatea follows out at about 0.2 and gateb at about 0.7, near the midpoints of their
* elements, so no element sees the whole output swing between gate and source. The bottom
* plates sit on vss, so the gates start below their level at enable and the replica pulls
* them up quickly.
xboota out gatea cap_cmim w=14.1u l=14.1u
xholda gatea vss cap_cmim w=26u l=26u
xbootb out gateb cap_cmim w=35.4u l=35.4u
xholdb gateb vss cap_cmim w=14.5u l=14.5u

* gate hold, a symmetric pair for each gate
* A diode from divref against an equal device gated one drop lower conducts as sinh of the gate's
* swing, so it does not pump the gate. Long and narrow, so the hold stays near 1 kHz tracking
* at ff_1v32_85, where the older rbias-gated sinks ran 20 to 60 times hotter.
xdioda gatea gatea divref divref sg13_lv_pmos w=0.15u l=200u
xsinka vss holdbias gatea gatea sg13_lv_pmos w=0.15u l=200u
xdiodb gateb gateb divref divref sg13_lv_pmos w=0.15u l=200u
xsinkb vss holdbias gateb gateb sg13_lv_pmos w=0.15u l=200u

* gate refresh during fast settle
* The weak replicas need milliseconds from power-down, so settle loads pgate onto both gates.
xrefan gatea settle pgate vss sg13_lv_nmos w=0.15u l=0.13u
xrefap gatea settle_n pgate vdd sg13_lv_pmos w=0.15u l=0.13u
xrefbn gateb settle pgate vss sg13_lv_nmos w=0.15u l=0.13u
xrefbp gateb settle_n pgate vdd sg13_lv_pmos w=0.15u l=0.13u

* gate hold in power-down
* With divref at vss every device on the gates sits at zero bias, and ngspice found no operating
* point at ss_1v08_m20. The gates are tied to pgate and pgate to vss while en is low. Short
* devices, because a long lv NMOS leaks more (5.3 nA at l=1u against 0.4 nA at l=0.13u with
* 0.65 V across, op of one device at ff_1v32_85). In audio the gates sit within 2 mV of pgate
* (op of the enabled channel), so the two gate switches add almost no leakage there.
xpdholda gatea en_n pgate vss sg13_lv_nmos w=0.15u l=0.13u
xpdholdb gateb en_n pgate vss sg13_lv_nmos w=0.15u l=0.13u
xpdpgate pgate en_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* fast-settle transmission gate across Cf
* Small for little injection. Its resistance with Cin also sets the fast-settle loop gain, and
* at 0.3u the crossover reached 3.8 MHz at ff_1v32_85 with 54.6 degrees of margin, against
* 56.9 at 0.2u (signoff sim loop).
xsettlen sum settle out vss sg13_lv_nmos w=0.2u l=0.13u
xsettlep sum settle_n out vdd sg13_lv_pmos w=0.2u l=0.13u

* power-down short across Cf
* With the bias off, gate-drain tunnelling of the wide input device lifts sum until the pair
* conducts through the leaking tail (17 uA at ff_1v32_85). Holding sum at out, which rests
* within 30 mV of vss, keeps the pair off. Minimum size, because its leakage adds to the drift
* of sum. out has no hold of its own, because one pushed the loop bench's operating point at
* ss_1v08_m20 into a latched solution.
xpowerdown_short sum en_n out vss sg13_lv_nmos w=0.15u l=0.13u

* power-down hold on bufout
* Left to leakage, bufout rests at 72 mV in power-down at ss_1v08_m20 and the gate node at
* 9.3 mV. That level decays for tens of ms after wake and gave 65 mV of drift (signoff sim
* drift at ss_1v08_m20). Held at vss, bufout lets the gate node rest at vss at every corner.
xpowerdown_bufout bufout en_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* reference divider, 0.6 of vdd
* 48 k over 72 k gives 29 k Thevenin and 10 uA at 1.2 V. The switch sits at the top, so ref
* falls to vss in power-down and turns the OTA's input pair off, to avoid the leakage of its
* wide devices at ff_1v32_85. The top is shortened by the switch's 0.3 kohm.
xenable_p en_n en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xenable_n en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u
xpowerdown divtop en_n vdd vdd sg13_lv_pmos w=8u l=0.13u
xtop divtop divref vss rppd w=1u l=184.8u b=0
xbottom divref vss vss rppd w=1u l=279u b=0

* ref filter, below 1.5 Hz over the corners
* The amplifier gives ref its noise gain of 11.5, so an unfiltered divider put 6.3 V/V of supply
* ripple on out. A single long element into 45 pF takes ref below the audio band. ref carries
* only the input pair's gate current, so the element drops 2.6 mV at tt_1v20_27 and under 0.3 mV
* at ss_1v08_m20 and ff_1v32_85 (op of the offset bench). At l=60u the lowest rejection from
* 100 Hz to 20 kHz on ff with a 1.08 V supply was 40.7 dB, and at l=90u it is 46.5 dB (psr
* bench, scratch copies).
* A second element and a middle node would give a steeper filter, but ngspice then found the
* operating point only with ref near vss at tt_1v20_27 and ss_1v08_m20, and the ripple that
* reached out at 100 Hz doubled at ff_1v32_85, because ref's path partly cancels the buffer's.
* The element's gate sits one replica drop below divref on a core-derived current, so that its
* resistance tracks the corners (4.5e9 at tt_1v20_27). Its saturation current stays 4 to 6
* times above the gate current.
xfreplica fgate fgate divref divref sg13_lv_pmos w=10u l=1u
xfsink fgate nbias vss vss sg13_lv_nmos w=1u l=7u
xfilter divref fgate ref ref sg13_lv_pmos w=0.15u l=90u
* fgate held at vss in power-down, where its replica and sink both sit at zero bias
xpdfgate fgate en_n vss vss sg13_lv_nmos w=0.15u l=0.13u

* filter bypass in fast settle
* At ss_1v08_m20 the NMOS is off near 0.65 V and the PMOS has about 0.1 V of overdrive, so the
* PMOS alone charges ref. It is wide so that ref has settled before Cin's plate starts to average,
* because the averaged level would lag a ramp on sum, and Cin would store the lag.
xbypassn divref settle ref vss sg13_lv_nmos w=2u l=0.13u
xbypassp divref settle_n ref vdd sg13_lv_pmos w=2u l=0.13u

* power-down discharge of ref
* An NMOS tied to vss would leak 0.4 nA into the filter at ff_1v32_85, so ref is emptied
* into divref, which the divider holds at vss in power-down.
xpowerdown_ref ref en_n divref vss sg13_lv_nmos w=0.15u l=0.13u

* supply balance on ref
* The input pair's gate-drain overlap (0.145 pF each) injects the diode nodes' supply ripple into
* both inputs. At sum it reaches out through Cf, at ref through the filter capacitance and the
* noise gain, and the two do not cancel (39.2 dB at ff_1v32_85 with 30 pF). A plate from vdd adds
* the missing charge at ref. Its size is set at 100 Hz, where what is left of the divider and
* the buffer's supply ripple also has to be met. As the lowest rejection from 100 Hz to 20 kHz,
* 17u, 18.5u and 20u gave 41.9, 45.5 and 51.1 dB at ff_1v32_85 but 42.9, 43.0 and 42.4 dB at
* ss_1v08_m20 with 10 pF on pbias and a 60u ref element. With 20 pF and 90u, 18.5u gives at least
* 45.3 dB over the locked corners, the passives crossings and ff at 1.08 V. 19.5u left
* ff_rwcs_1v32_85 at 43.1 dB, and 17u with the 60u element left ff at 1.08 V at 39.1 dB
* (scratch copies of the psr bench).
xbalance vdd ref cap_cmim w=18.5u l=18.5u

* 45 pF on ref
xbypass1 ref vss cap_cmim w=58u l=58u
xbypass2 ref vss cap_cmim w=58u l=58u
xbypass3 ref vss cap_cmim w=58u l=58u
xbypass4 ref vss cap_cmim w=58u l=58u
xbypass5 ref vss cap_cmim w=58u l=58u
xbypass6 ref vss cap_cmim w=58u l=58u
xbypass7 ref vss cap_cmim w=58u l=58u
xbypass8 ref vss cap_cmim w=58u l=58u
xbypass9 ref vss cap_cmim w=58u l=58u

* wire loads
cw_pgate pgate vss 3f
cw_holdbias holdbias vss 2f
cw_gatea gatea vss 2f
cw_gateb gateb vss 2f
cw_node1 node1 vss 1f
cw_node2 node2 vss 1f
cw_node3 node3 vss 1f
cw_divtop divtop vss 2f
cw_divref divref vss 3f
cw_fgate fgate vss 2f
cw_en_n en_n vss 1f
cw_cfplate cfplate vss 2f
cw_cinplate cinplate vss 5f
cw_loadplate loadplate vss 2f
cw_average_n average_n vss 1f
.ends
