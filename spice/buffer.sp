.subckt buffer tp tn outp outn nb vdd vss

* followers
* Nx = 5 runs 4.4 mA near the peak fT (about 300 GHz) and gives 0.75 into 50 ohm.
* larger units add gain but also input capacitance and third harmonic.
* with the sink capacitance the followers show a negative common-mode input
* resistance from about 1.3 GHz up. the inductor loss of the tank damps it, so
* a lossless test tank must not be used with this block.
xfollower_p vdd tp outp vss npn13G2 Nx=5
xfollower_n vdd tn outn vss npn13G2 Nx=5

* sinks, 400 mirror fingers each
xsink_p outp nb vss vss sg13_hv_nmos w=1600u l=1u ng=400
xsink_n outn nb vss vss sg13_hv_nmos w=1600u l=1u ng=400

.ends buffer
