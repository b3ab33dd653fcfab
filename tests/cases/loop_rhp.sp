common-mode loop with two right-half-plane poles, stable by encirclement
.include loop_stage.sp
.param p2_inp=1.5meg p2_inn=540k

* T = 100 (1 + s/z) / ((1 - s/p)^2 (1 + s/p3)) with z = 1000 Hz, p = 10000 Hz, p3 = 1e+07 Hz
.subckt rhp_loop probe drive
a1 %vd(probe 0) %vd(b 0) rhp_filter
.model rhp_filter s_xfer(gain=-200 num_coeff=[1.591549431e-04 1.000000000e+00] den_coeff=[4.031441804e-18 2.527963532e-10 -3.181507312e-05 1.000000000e+00])
e1 d 0 b 0 1
rs d drive 1k
rl probe 0 1k
.ends rhp_loop

* loops
xinp fp fpc two_pole_loop p2={p2_inp}
xinn fn fnc two_pole_loop p2={p2_inn}
xcm vcmfb vcmfbc rhp_loop

* injection
vtian_inp fp fpc dc 0 ac 0
itian_inp 0 fp dc 0 ac 0
vtian_inn fn fnc dc 0 ac 0
itian_inn 0 fn dc 0 ac 0
vtian_cm vcmfb vcmfbc dc 0 ac 0
itian_cm 0 vcmfb dc 0 ac 0
