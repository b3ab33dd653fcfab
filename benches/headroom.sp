* itadeg headroom: VDS against VDsat of each signal-path device at the positive peak
.param vdd=3.3 vcm=1.6 vd=0.05

.include itadeg_cells.inc

vdd VDD 0 dc {vdd}
ven EN 0 dc {vdd}

* bridge held at the positive peak of full scale
vp sp 0 dc {vcm+vd/2}
vn sn 0 dc {vcm-vd/2}
rsp sp INP 1k
rsn sn INN 1k

rl OUTP OUTN 20k
cl OUTP OUTN 2p

xdut VDD 0 INP INN OUTP OUTN EN itadeg

* copies of the circuit's nodes
* Each replica device below sits at the voltages of one device of the circuit, so its operating
* point, and VDsat with it, is that device's whatever netlist the circuit comes from.
einp cinp 0 INP 0 1
einn cinn 0 INN 0 1
exp cxp 0 xdut.XP 0 1
exn cxn 0 xdut.XN 0 1
efp cfp 0 xdut.FP 0 1
efn cfn 0 xdut.FN 0 1
eyp cyp 0 xdut.xcore.YP 0 1
eyn cyn 0 xdut.xcore.YN 0 1
egp cgp 0 xdut.GP 0 1
egn cgn 0 xdut.GN 0 1
eop cop 0 xdut.OP 0 1
eon con 0 xdut.ON 0 1
eoutp coutp 0 OUTP 0 1
eoutn coutn 0 OUTN 0 1
evbn cvbn 0 xdut.VBN 0 1
evbnf cvbnf 0 xdut.VBNF 0 1
evbng cvbng 0 xdut.xtransfer.VBNG 0 1
evbn2 cvbn2 0 xdut.VBN2 0 1
evbn3 cvbn3 0 xdut.VBN3 0 1
evbp cvbp 0 xdut.VBP 0 1
evcmfb cvcmfb 0 xdut.VCMFB 0 1

* replicas, one half or one device of each, as drawn in the cells
xrmip cfp cinp cxp cxp sg13_hv_pmos w=200u l=1u ng=20
xrmin cfn cinn cxn cxn sg13_hv_pmos w=200u l=1u ng=20
xrm2p cxp cyp VDD VDD sg13_hv_pmos w=240u l=3u ng=16
xrm2n cxn cyn VDD VDD sg13_hv_pmos w=240u l=3u ng=16
xrm2cp cgp cyp VDD VDD sg13_hv_pmos w=240u l=3u ng=16
xrm2cn cgn cyn VDD VDD sg13_hv_pmos w=240u l=3u ng=16
xrm3p cyp cvbn2 cfp 0 sg13_hv_nmos w=10u l=1u
xrm3n cyn cvbn2 cfn 0 sg13_hv_nmos w=10u l=1u
xrm4p cfp cvbnf 0 0 sg13_hv_nmos w=120u l=4u ng=4
xrm4n cfn cvbnf 0 0 sg13_hv_nmos w=120u l=4u ng=4
xrm5p cyp cvbp VDD VDD sg13_hv_pmos w=40u l=2u ng=2
xrm5n cyn cvbp VDD VDD sg13_hv_pmos w=40u l=2u ng=2
xrm6p cgp cvbng 0 0 sg13_hv_nmos w=120u l=4u ng=4
xrm6n cgn cvbng 0 0 sg13_hv_nmos w=120u l=4u ng=4
xrm6cp cgp cvcmfb 0 0 sg13_hv_nmos w=72u l=4u ng=4
xrm6cn cgn cvcmfb 0 0 sg13_hv_nmos w=72u l=4u ng=4
xrm7p cop cvbn3 cgp 0 sg13_hv_nmos w=80u l=1u ng=8
xrm7n con cvbn3 cgn 0 sg13_hv_nmos w=80u l=1u ng=8
xrm8p cop cvbp VDD VDD sg13_hv_pmos w=160u l=2u ng=8
xrm8n con cvbp VDD VDD sg13_hv_pmos w=160u l=2u ng=8
xrmf1 VDD cop coutp coutp sg13_hv_nmos w=150u l=1u ng=15
xrmf2 VDD con coutn coutn sg13_hv_nmos w=150u l=1u ng=15
xrmf3 coutp cvbn 0 0 sg13_hv_nmos w=120u l=2u ng=10
xrmf4 coutn cvbn 0 0 sg13_hv_nmos w=120u l=2u ng=10

.control
* stop on a failed operating point rather than fall back to a transient one
optran 1 1 1 0 0 0
op
let opsize = 0
let opsize = length(v(cxp))
if opsize lt 1
  echo "headroom: no operating point, so the run is void"
  quit 1
end

* void the run when a copied node is missing, since an unknown node name floats to 0 V
set copies = ( cinp cinn cxp cxn cfp cfn cyp cyn cgp cgn cop con coutp coutn cvbn cvbnf cvbng cvbn2 cvbn3 cvbp cvcmfb )
foreach copy $copies
  if v($copy) lt 0.1
    echo "headroom: node copy $copy is missing, so the run is void"
    quit 1
  end
end

* margin of each replica, VDS less VDsat, PMOS with both signs turned
set nmos = ( m3p m3n m4p m4n m6p m6n m6cp m6cn m7p m7n mf1 mf2 mf3 mf4 )
set pmos = ( mip min m2p m2n m2cp m2cn m5p m5n m8p m8n )
let headroom_v = 10
set worst = none
foreach name $nmos
  let vds = @n.xr{$name}.nsg13_hv_nmos[vds]
  let margin = vds - @n.xr{$name}.nsg13_hv_nmos[vdss]
  echo "margin_$name = $&margin"
  if margin lt headroom_v
    let headroom_v = margin
    set worst = $name
  end
end
foreach name $pmos
  let vds = @n.xr{$name}.nsg13_hv_pmos[vds]
  let margin = abs(vds) - abs(@n.xr{$name}.nsg13_hv_pmos[vdss])
  echo "margin_$name = $&margin"
  if margin lt headroom_v
    let headroom_v = margin
    set worst = $name
  end
end
echo "headroom: smallest margin on $worst"
echo "headroom_v = $&headroom_v"
.endc
.end
