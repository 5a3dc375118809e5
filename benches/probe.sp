* probe bench
.param vp=1.2
vsup vdd 0 {vdd}
vpix pix 0 {vp}
vpre pre 0 pwl(0 0 10n 0 10.05n {vdd})
vev ev 0 pwl(0 0 10.1n 0 10.15n {vdd})
vf f 0 0
x1 vdd 0 pix pre ev f arr frontend
c1 arr 0 10f
.control
set num_threads=1
tran 5p 30n
meas tran tr trig v(arr) val=0.12 rise=1 targ v(arr) val=1.08 rise=1
meas tran tcross when v(arr)=0.6 rise=1
.endc
.end
