SFDR read high on ngspice's integrated noise
============================================

The model bench gave SFDR over the 3 dB band of 50.2 dB at tt with every block
drawn, from a noise floor of -82.1 dBm referred to the input.

Cause. The floor came from ngspice's onoise_total over the 3 dB band, which is
wrong across a resonance: ngspice integrates each interval of the noise sweep
as a power law a f^b, through exp(b ln f), and on the flanks of a GHz resonance
b ln f overflows and the interval is lost. A run at tt at code 33 gave
onoise_total 79.9 uV against 152 uV from the output noise density squared,
integrated over the same band, so the floor read about 5.6 dB low and SFDR,
2/3 of the distance from the floor to IIP3, about 3.8 dB high.

Fix. The bench writes onoise_spectrum over the 3 dB band (101 points between
the edges) and integrates its square by trapezoids in its own code
(band_noise_volts). Its tests integrate a Lorentzian over f0 +- B/2, whose
integral is pi A B / 4, to 0.1 %, and the resistor-fed LC of the tool notes,
whose analytic 44.5 uV onoise_total read as 28.7 uV. On the schematic at tt
(revision with the fine and kick legs, code 32) the bench's own integral gives
148 uV where onoise_total gives 79.5 uV, a floor of -75.5 dBm and SFDR of
47.0 dB (``signoff sim signoff/qbpf.toml model --corner tt --samples 0 -j 1
--schematic``). With every block drawn the model bench gives SFDR of 46.4,
45.6 and 46.6 dB at tt, slow_cold and fast_hot (``signoff sim
signoff/qbpf.toml model --corner CORNER --samples 0``). The stretch row of at
least 40 dB still holds.
