* piewake_ota: symmetrical OTA with adaptive tail current
.subckt piewake_ota vdd vss inp inn out nbias

* input pair
* weak inversion, 300 um2 each for flicker; Ig 2 pA at tt and 10 pA at ff_1v32_85
* a shorter, wider device leaks less gate current for the same flicker, so L stays at 1u
XM1 d1 inp tail vss sg13_lv_nmos w=300u l=1u ng=30
XM2 d2 inn tail vss sg13_lv_nmos w=300u l=1u ng=30

* tail, five nbias units
* The source sits on the power-down foot, at most about 1 mV above vss at full current.
XM5 tail nbias foot vss sg13_lv_nmos w=50u l=1u ng=5

* diode loads
* Short for a low Vsg, so that the input drains stay above the tail when inn is
* kicked upward during the falling slew. At ff_1v32_85 on a 1.08 V supply l=4u left
* d2 only 15 mV above the tail, XM2 went into triode and XM1 kept 5 of 11 uA, which
* halved the falling slew (1.03 V/us, 2.17 at l=2u).
XM3 d1 d1 vdd vdd sg13_lv_pmos w=20u l=2u ng=4
XM4 d2 d2 vdd vdd sg13_lv_pmos w=20u l=2u ng=4

* output mirrors, B = 2
* L matches the diodes and sets the gain, 19.7 dB closed loop at ff_1v32_85
XM6 out d1 vdd vdd sg13_lv_pmos w=40u l=2u ng=8
XM7 h8 d2 vdd vdd sg13_lv_pmos w=40u l=2u ng=8

* cascoded NMOS mirror
* wide cascodes, so that their Vgs moves little between idle and full current
XMC8 h8 vc s8 vss sg13_lv_nmos w=20u l=1u ng=4
XM8 s8 h8 vss vss sg13_lv_nmos w=8u l=4u ng=2
XMC9 out vc s9 vss sg13_lv_nmos w=20u l=1u ng=4
XM9 s9 h8 vss vss sg13_lv_nmos w=8u l=4u ng=2

* cascode bias
* 0.16 to 0.34 V across XM9 at idle over the corners; a fixed gate keeps the
* mirror out of triode at the slewing current
XMB0 pb nbias foot vss sg13_lv_nmos w=10u l=1u
XPB0 pb pb vdd vdd sg13_lv_pmos w=2u l=4u
XPB1 vc pb vdd vdd sg13_lv_pmos w=2u l=4u
XMCB vc vc vss vss sg13_lv_nmos w=1u l=12u

* subtractor, I1 above I2
* XP1A copies I1/4. XN1X sinks 1.5 times I2/4, which keeps the injectors off
* while the pair is balanced
XP1A x1 d1 vdd vdd sg13_lv_pmos w=5u l=2u
XN1X x1 h8 foot vss sg13_lv_nmos w=1.5u l=4u
XN1D x1 x1 foot vss sg13_lv_nmos w=20u l=1u ng=5
* injector ratio 2.8 on a quarter copy gives A = 0.7; wide for under 60 mV of Vdsat at full current
XN1I tail x1 foot vss sg13_lv_nmos w=56u l=1u ng=14

* subtractor, I2 above I1
XP1B c1 d1 vdd vdd sg13_lv_pmos w=5u l=2u
XN1C c1 c1 foot vss sg13_lv_nmos w=4u l=1u
XP2A x2 d2 vdd vdd sg13_lv_pmos w=5u l=2u
* XN2X sinks 1.5 times I1/4
XN2X x2 c1 foot vss sg13_lv_nmos w=6u l=1u
XN2D x2 x2 foot vss sg13_lv_nmos w=20u l=1u ng=5
* Wider than XN1I, because this side injects less at full switching. At 56u it set the
* falling slew at ss_1v08_m20 with l=4u loads (1.58 V/us, 1.72 at 64u).
XN2I tail x2 foot vss sg13_lv_nmos w=64u l=1u ng=16

* power-down foot
* With nbias at vss the tail and injectors still leak 0.1 to 0.2 uA per 10 um at ff_1v32_85,
* and the pair and the mirrors copy that several times over (6 uA in all). Every NMOS of the
* tail and subtractor therefore stands on one foot, which opens when nbias is gone, so that
* no path from the tail reaches vss around the switch. A short device leaks 2 nA/um there
* against 12 nA/um at l=1u. 22 ohm at ss_1v08_m20, 18 ohm at ff_1v32_85.
XSW foot run vss vss sg13_lv_nmos w=40u l=0.13u ng=4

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

* wire loads
Cw_d1 d1 vss 3f
Cw_d2 d2 vss 3f
Cw_tail tail vss 4f
Cw_vc vc vss 2f
Cw_pb pb vss 1f
Cw_h8 h8 vss 2f
Cw_s8 s8 vss 1f
Cw_s9 s9 vss 1f
Cw_x1 x1 vss 2f
Cw_x2 x2 vss 2f
Cw_c1 c1 vss 1f
Cw_foot foot vss 4f
Cw_runb runb vss 1f
Cw_run run vss 2f
Cw_leak leak vss 1f

.ends
