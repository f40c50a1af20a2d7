* piewake_buffer: PMOS source follower with a bootstrapped gate pseudo-resistor
.subckt piewake_buffer vdd vss in out pbias rbias

* follower in its own n-well
* 4 um2 of gate keeps Ig at 2.3 pA typical and 9.3 pA at ff_1v32_85, below the 12 pA drift line
XMf vss in out out sg13_lv_pmos w=8u l=0.25u ng=2

* current source, 3x the bias diode XM6
* about 4.6 uA; the 75 kohm degeneration brings the effective gm to about a tenth of the follower's
XMcs out pbias degen vdd sg13_lv_pmos w=24u l=4u
XRcs vdd degen vss rppd w=1.5u l=435u b=0

* gate pseudo-resistor
* Four long elements share one gate that follows the input at about 0.75 (near 1/n).
* With the gate tracking, the element conducts as sinh of the swing and stops rectifying.
XMr1 in rgate mid1 vss sg13_lv_nmos w=0.15u l=100u
XMr2 mid1 rgate mid2 vss sg13_lv_nmos w=0.15u l=100u
XMr3 mid2 rgate mid3 vss sg13_lv_nmos w=0.15u l=100u
XMr4 mid3 rgate vss vss sg13_lv_nmos w=0.15u l=100u

* gate bootstrap from the follower output
* The coupling cap hangs on out rather than in, so it neither loads the 5 pF source nor
* carries the hold device's noise current into the input.
XCboot out rgate cap_cmim w=48u l=48u
XChold rgate vss cap_cmim w=25u l=25u

* gate hold at rbias
* Vsg equals rbias, which falls from 0.13 V at ss_1v08_m20 to near zero at ff_1v32_85, so the
* hold stays above 1 Gohm hot (1 kHz tracking) and low enough cold for the elements' gate leakage.
XMhold rgate vss rbias rbias sg13_lv_pmos w=0.5u l=0.5u

* wire loads
Cdegen degen vss 2f
Crgate rgate vss 2f
Cmid1 mid1 vss 1f
Cmid2 mid2 vss 1f
Cmid3 mid3 vss 1f
.ends
