coupled follower pair with known common- and differential-mode margins
.include loop_stage.sp
.param coupling=0.5

* each side sees its own probe plus a share of the other's
.subckt coupled_loop probe other drive gm=2m c=0.5 p1=1k p2=1meg r1=1meg rs=1k rl=1k
.param twopi=6.283185307179586
g1 b 0 probe 0 {gm}
g2 b 0 other 0 {gm*c}
r1 b 0 {r1}
c1 b 0 {1/(twopi*p1*r1)}
e1 d 0 b 0 1
rs d drive {rs}
rl probe 0 {rl}
cl probe 0 {1/(twopi*p2*rs*rl/(rs+rl))}
.ends coupled_loop

* loops
xinp fp fn fpc coupled_loop c={coupling}
xinn fn fp fnc coupled_loop c={coupling}
xcm vcmfb vcmfbc two_pole_loop gm=0.6m p1=10k p2=4meg

* injection
vtian_inp fp fpc dc 0 ac 0
itian_inp 0 fp dc 0 ac 0
vtian_inn fn fnc dc 0 ac 0
itian_inn 0 fn dc 0 ac 0
vtian_cm vcmfb vcmfbc dc 0 ac 0
itian_cm 0 vcmfb dc 0 ac 0
