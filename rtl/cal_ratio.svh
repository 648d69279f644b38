// r, the fraction of the onset code at which the calibration lands: the landed fine
// code is (CAL_RATIO * xo_read + 128) >> 8, where xo_read is the tripping fine code
// plus the kick's offset of 16 fine codes. qctl's reset value copies CAL_RATIO, and
// the cal bench reads it from here. Chosen once, at tt, from the cal bench's own trip
// (r = x40 / xo_read), so that the detector's late read lies inside it; never tuned
// per corner.
// Chosen by: signoff sim signoff/qbpf.toml cal --corner tt --samples 0 -j 1 --schematic,
// with osc read as the outputs' differential envelope against 30 mV, before the
// detector was in the filter: x40 = 130.10, xo_read = 168, x40 / xo_read = 0.7744,
// 256 r = 198.2. To be chosen again from the detector's own trip at tt.
localparam logic [7:0] CAL_RATIO = 8'd198;
