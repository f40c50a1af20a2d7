* piewake_ota: symmetrical OTA with adaptive tail current
.subckt piewake_ota vdd vss inp inn out nbias

* input pair, weak inversion
* The net gate current is the gate-channel part, which grows with W times L, less the
* gate-drain overlap part, which grows with W alone and shrinks on a low supply. At l=1u the
* stack dropped 25 mV at the ff process on a 1.08 V supply, and l=0.5u takes the pair's current
* there from 4.2 to 2.3 pA (op of the channel). Half the width at l=1u doubled it at ff_1v32_85.
* A lower diode node also leaves less overlap tunnelling, so Ig grows with the tail current.
XM1 d1 inp tail vss sg13_lv_nmos w=300u l=0.5u ng=30
XM2 d2 inn tail vss sg13_lv_nmos w=300u l=0.5u ng=30

* tail, seven nbias units
* I5 is 7 uA at tt and 4.2 uA at ss_1v08_m20 from piewake_bias. Five units gave a rising
* slew of 1.39 V/us at ss_1v08_m20 with the real bias (signoff sim slew).
* The source sits on the power-down foot, at most about 1 mV above vss at full current.
XM5 tail nbias foot vss sg13_lv_nmos w=70u l=1u ng=7

* diode loads
* W/L stays at 10 for a low Vsg, so that the input drains stay above the tail when inn is
* kicked upward during the falling slew. At ff_1v32_85 on a 1.08 V supply l=4u at W/L 5 left
* d2 only 15 mV above the tail and halved the falling slew. l=3u rather than 2u for flicker
* noise, 4.5 uVrms each at the input against 7.0 (per-device .noise at tt_1v20_27).
XM3 d1 d1 vdd vdd sg13_lv_pmos w=30u l=3u ng=8
XM4 d2 d2 vdd vdd sg13_lv_pmos w=30u l=3u ng=8

* output mirrors, B = 2
* L matches the diodes, fingers as the diodes' for interdigitation. With l=3u the open-loop
* gain is about 53 dB at every corner, against 52 dB at l=2u (loop bench, loop gain at 1 kHz).
XM6 out d1 vdd vdd sg13_lv_pmos w=60u l=3u ng=16
XM7 h8 d2 vdd vdd sg13_lv_pmos w=60u l=3u ng=16

* cascoded NMOS mirror
* wide cascodes, so that their Vgs moves little between idle and full current
* Strong inversion, so their flicker noise at the input falls with L and not with W. l=6u
* gives 2.5 uVrms each against 4.0 at l=4u (per-device .noise at tt_1v20_27).
XMC8 h8 vc s8 vss sg13_lv_nmos w=20u l=1u ng=4
XM8 s8 h8 vss vss sg13_lv_nmos w=12u l=6u ng=3
XMC9 out vc s9 vss sg13_lv_nmos w=20u l=1u ng=4
XM9 s9 h8 vss vss sg13_lv_nmos w=12u l=6u ng=3

* cascode bias
* 0.14 to 0.30 V across XM9 at idle over the corners; a fixed gate keeps the
* mirror out of triode at the slewing current
XMB0 pb nbias foot vss sg13_lv_nmos w=10u l=1u
XPB0 pb pb vdd vdd sg13_lv_pmos w=2u l=4u
XPB1 vc pb vdd vdd sg13_lv_pmos w=2u l=4u
XMCB vc vc vss vss sg13_lv_nmos w=1u l=12u

* subtractor, I1 above I2
* XP1A copies I1/4. XN1X sinks 1.5 times I2/4, which keeps the injectors off
* while the pair is balanced
XP1A x1 d1 vdd vdd sg13_lv_pmos w=7.5u l=3u ng=2
XN1X x1 h8 foot vss sg13_lv_nmos w=2.25u l=6u
XN1D x1 x1 foot vss sg13_lv_nmos w=20u l=1u ng=5
* Injector ratio 3 on a quarter copy, wide for under 60 mV of Vdsat at full current.
* The injector's Vds follows the tail, so A reads 0.67 to 0.85 over corners and polarities
* (signoff sim adaptive), around the nominal 0.75. Both sides are equal, because either side
* has the highest A at some corner.
XN1I tail x1 foot vss sg13_lv_nmos w=60u l=1u ng=15

* subtractor, I2 above I1
XP1B c1 d1 vdd vdd sg13_lv_pmos w=7.5u l=3u ng=2
XN1C c1 c1 foot vss sg13_lv_nmos w=4u l=1u
XP2A x2 d2 vdd vdd sg13_lv_pmos w=7.5u l=3u ng=2
* XN2X sinks 1.5 times I1/4
XN2X x2 c1 foot vss sg13_lv_nmos w=6u l=1u
XN2D x2 x2 foot vss sg13_lv_nmos w=20u l=1u ng=5
XN2I tail x2 foot vss sg13_lv_nmos w=60u l=1u ng=15

* power-down foot
* With nbias at vss the tail and injectors still leak 0.1 to 0.2 uA per 10 um at ff_1v32_85,
* and the pair and the mirrors copy that several times over (6 uA in all). Every NMOS of the
* tail and subtractor therefore stands on one foot, which opens when nbias is gone, so that
* no path from the tail reaches vss around the switch. A short device leaks 2 nA/um there
* against 12 nA/um at l=1u. 22 ohm at ss_1v08_m20, 18 ohm at ff_1v32_85.
XSW foot run vss vss sg13_lv_nmos w=40u l=0.13u ng=4

* power-down pull on the foot
* With XSW open the foot, tail and subtractor nodes carry only fA at ss_1v08_m20, and ngspice
* found no operating point for them. A weak pull holds the foot near vss in power-down. At
* ff_1v32_85 the foot rises to 0.15 V, where the leakage matches the pull, and the channel draws
* 0.55 uA powered down against 0.23 uA without the pull (signoff sim idle). 50u in all, split
* in two so that each NMOS row grows by half.
XPULL1 foot vdd pull vss sg13_lv_nmos w=0.15u l=25u
XPULL2 pull vdd vss vss sg13_lv_nmos w=0.15u l=25u

* nbias detector
* nbias is only 90 mV at ff_1v32_85, where XDET carries just 7 times its off current. Its
* pull-up is therefore 2.5 times the leakage of an off twin (XREF), which puts the threshold
* between the two with 2 to 3 times margin and lets it track leakage over the corners.
* Keep XDET and XREF the same size, because narrow lv NMOS carry far less per um.
XDET runb nbias vss vss sg13_lv_nmos w=2u l=1u
XREF leak vss vss vss sg13_lv_nmos w=2u l=1u
XLKD leak leak vdd vdd sg13_lv_pmos w=1u l=1u
XPU runb leak vdd vdd sg13_lv_pmos w=2.5u l=1u
* long PMOS, because runb sits about 25 mV under vdd in power-down
XINVP run runb vdd vdd sg13_lv_pmos w=0.15u l=1u
XINVN run runb vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends
