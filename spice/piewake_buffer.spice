* piewake_buffer: PMOS source follower with a gate-biased pseudo-resistor
.subckt piewake_buffer vdd vss in out pbias rbias

* follower in its own n-well
* 4 um2 of gate keeps Ig at 2.3 pA typical and 9.3 pA at ff_1v32_85, below the 12 pA drift line
XMf vss in out out sg13_lv_pmos w=8u l=0.25u ng=2

* current source, 3x the bias diode XM6
* about 4.6 uA; the 75 kohm degeneration brings the effective gm to about a tenth of the follower's
XMcs out pbias degen vdd sg13_lv_pmos w=24u l=4u
XRcs vdd degen vss rppd w=1.5u l=435u b=0

* gate pseudo-resistor
* Two long elements in series halve the leakage at ff_1v32_85 and still sink several times Ig at ss_1v08_m20.
XMr1 in rbias mid vss sg13_lv_nmos w=0.15u l=100u
XMr2 mid rbias vss vss sg13_lv_nmos w=0.15u l=100u

* wire load
Cdegen degen vss 2f
Cmid mid vss 1f
.ends
