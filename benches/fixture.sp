* qbpf with its sources, load and code drivers, shared by the filter benches
* the bench adds vdd, vddd and the differential source voltage on node sig
* every block, so that one fixture serves both sign-off configurations; signoff
* drops the copies of the cells that a configuration lists
.include $ROOT/spice/tank.sp
.include $ROOT/spice/gf.sp
.include $ROOT/spice/qcore.sp
.include $ROOT/spice/buffer.sp
.include $ROOT/spice/bias.sp
.include $ROOT/spice/det.sp
.include $ROOT/spice/qbpf.sp
.include $ROOT/benches/drive.sp
.include $ROOT/benches/codes.sp
