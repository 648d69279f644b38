.subckt gf inp inn tp tn vb vcas nb vdd vss
* vdd is not used. the pair draws its current from the tank through tp and tn.

* input coupling, 1.0 pF
xcouple_p inp base_p cap_cmim w=25.8u l=25.8u
xcouple_n inn base_n cap_cmim w=25.8u l=25.8u

* base feed
* 7.2 kohm from vb adds little noise and drops about 5 mV of base current
xfeed_p vb base_p vss rppd w=0.5u l=14u
xfeed_n vb base_n vss rppd w=0.5u l=14u

* input pair
* Nx = 2 halves the base resistance of a unit (56 ohm) and keeps fT near 180 GHz at 0.5 mA
xpair_p collector_p base_p emitter_p vss npn13G2 Nx=2
xpair_n collector_n base_n emitter_n vss npn13G2 Nx=2

* degeneration
* about 1.16 kohm, for a tank voltage gain of about 2.0 at the Q = 40 code. the
* doublet and the buffer set most of the third-order product and both see the
* tank swing, so a lower gain raises IIP3 by 1.4 dB at a cost of 1.5 dB of gain.
* drawn, the emitters carry about 36 fF of wiring each, which shunts the
* degeneration at f0: 950 ohm then gave a tank gain of 2.33 (design note on
* the drawn blocks), so the drawn resistor is longer than the schematic's
* first 137 um.
xdegen emitter_p emitter_n vss rsil w=1u l=165u

* tail sinks, 50 mirror fingers each
xtail_p emitter_p nb vss vss sg13_hv_nmos w=200u l=1u ng=50
xtail_n emitter_n nb vss vss sg13_hv_nmos w=200u l=1u ng=50

* cascodes
* the body effect puts Vgs near 1 V, so the collectors sit near 1.15 V.
* 120 um is the narrowest width that keeps Vbc near 0.3 V at slow_cold. every
* further um adds about 0.4 fF on the tank and lowers the transconductance.
xcascode_p tn vcas collector_p vss sg13_hv_nmos w=120u l=0.45u ng=12
xcascode_n tp vcas collector_n vss sg13_hv_nmos w=120u l=0.45u ng=12

.ends gf
