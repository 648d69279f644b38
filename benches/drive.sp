* qbpf in its sources, load and reference, without the blocks or the code drivers

xdut inp inn outp outn q0 q1 q2 q3 q4 q5 qf0 qf1 kick cal_en osc pd iref vdd vddd 0 qbpf

* the detector's output drives one logic input
cosc osc 0 10f

* coupling between the inductor halves; signoff's parameters come after this
* line, so --at tank_k=0.6 or a row's at overrides it
.param tank_k=0

* 50 ohm per side; the source resistors sit at 290 K so .noise gives the standard noise figure
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
rsp sp inp 50 temp=16.85
rsn sn inn 50 temp=16.85

* 100 ohm differential load
rload outp outn 100

* ptat reference, 100 uA at 27 C; the last factor gives it a 50 mV compliance
* so that it does not force current while vdd is still low. iref_scale moves the
* reference for the calibration report (--at iref_scale=0.97); signoff's parameters
* come after this line
.param iref_scale=1
bref vdd iref i={iref_scale}*100u*(temper+273.15)/300.15*(1 - exp(-max(v(vdd,iref), 0)/50m))

* power-down at vddd level through 200 ohm, as the code drivers; low unless a
* bench sets the levels before, between and after the edges at pd_t1 and pd_t2
.param pd_0=0 pd_1=0 pd_2=0 pd_t1=1u pd_t2=2u
vpd_set pd_set 0 pwl(0 {pd_0} {pd_t1} {pd_0} {pd_t1 + 100p} {pd_1} {pd_t2} {pd_1} {pd_t2 + 100p} {pd_2})
bpd pd_drive 0 v=v(pd_set)*v(vddd)
rpd pd_drive pd 200
