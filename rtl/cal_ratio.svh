// r, the fraction of the onset code at which the calibration lands: the landed fine
// code is (CAL_RATIO * xo_read + 128) >> 8, where xo_read is the tripping fine code
// plus the kick's offset of 16 fine codes. qctl's reset value copies CAL_RATIO, and
// the cal bench reads it from here. Chosen once, at tt, from the cal bench's own trip
// (r = x40 / xo_read), so that the detector's late read lies inside it; never tuned
// per corner.
// Chosen by: signoff sim signoff/qbpf.toml cal --corner tt --samples 0 -j 1, every
// block but the tank and the detector drawn: x40 = 128.89, xo_read = 169 (trip 153,
// one fine code past the first unstable fine code 168), x40 / xo_read = 0.7627,
// 256 r = 195.25.
localparam logic [7:0] CAL_RATIO = 8'd195;
