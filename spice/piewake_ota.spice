* piewake_ota: symmetrical OTA with adaptive tail current
.subckt piewake_ota vdd vss inp inn out nbias

* input pair
* weak inversion, 300 um2 each for flicker; Ig 2 pA at tt and 10 pA at ff_1v32_85
* a shorter, wider device leaks less gate current for the same flicker, so L stays at 1u
XM1 d1 inp tail vss sg13_lv_nmos w=300u l=1u ng=30
XM2 d2 inn tail vss sg13_lv_nmos w=300u l=1u ng=30

* tail, five nbias units
XM5 tail nbias vss vss sg13_lv_nmos w=50u l=1u ng=5

* diode loads
* wide enough that the input drains stay above the tail when inn is kicked
* upward by 0.1 V (falling slew), narrow enough for the mirror pole
XM3 d1 d1 vdd vdd sg13_lv_pmos w=20u l=4u ng=4
XM4 d2 d2 vdd vdd sg13_lv_pmos w=20u l=4u ng=4

* output mirrors, B = 2
* L = 4u sets the gain; a longer device loads the diode nodes and costs
* fast-settle phase margin at ff_1v32_85
XM6 out d1 vdd vdd sg13_lv_pmos w=40u l=4u ng=8
XM7 h8 d2 vdd vdd sg13_lv_pmos w=40u l=4u ng=8

* cascoded NMOS mirror
* wide cascodes, so that their Vgs moves little between idle and full current
XMC8 h8 vc s8 vss sg13_lv_nmos w=20u l=1u ng=4
XM8 s8 h8 vss vss sg13_lv_nmos w=8u l=4u ng=2
XMC9 out vc s9 vss sg13_lv_nmos w=20u l=1u ng=4
XM9 s9 h8 vss vss sg13_lv_nmos w=8u l=4u ng=2

* cascode bias
* 0.16 to 0.34 V across XM9 at idle over the corners; a fixed gate keeps the
* mirror out of triode at the slewing current
XMB0 pb nbias vss vss sg13_lv_nmos w=10u l=1u
XPB0 pb pb vdd vdd sg13_lv_pmos w=2u l=4u
XPB1 vc pb vdd vdd sg13_lv_pmos w=2u l=4u
XMCB vc vc vss vss sg13_lv_nmos w=1u l=12u

* subtractor, I1 above I2
* XP1A copies I1/4. XN1X sinks 1.5 times I2/4, which keeps the injectors off
* while the pair is balanced
XP1A x1 d1 vdd vdd sg13_lv_pmos w=5u l=4u
XN1X x1 h8 vss vss sg13_lv_nmos w=1.5u l=4u
XN1D x1 x1 vss vss sg13_lv_nmos w=20u l=1u ng=5
* injector ratio 2.8 on a quarter copy gives A = 0.7; wide for under 60 mV of Vdsat at full current
XN1I tail x1 vss vss sg13_lv_nmos w=56u l=1u ng=14

* subtractor, I2 above I1
XP1B c1 d1 vdd vdd sg13_lv_pmos w=5u l=4u
XN1C c1 c1 vss vss sg13_lv_nmos w=4u l=1u
XP2A x2 d2 vdd vdd sg13_lv_pmos w=5u l=4u
* XN2X sinks 1.5 times I1/4
XN2X x2 c1 vss vss sg13_lv_nmos w=6u l=1u
XN2D x2 x2 vss vss sg13_lv_nmos w=20u l=1u ng=5
XN2I tail x2 vss vss sg13_lv_nmos w=56u l=1u ng=14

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

.ends
