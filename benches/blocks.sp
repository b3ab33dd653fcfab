* itadeg blocks: operating point and small-signal figures of each block
.param vdd=3.3 vcm=1.3

.include itadeg_cells.inc

vdd VDD 0 dc {vdd} pwl(0 0 1u {vdd})
ven EN 0 dc {vdd} pwl(0 0 2u 0 3u {vdd})

* differential drive of 1 V for the output follower gain, off in the other runs
vp sp 0 dc {vcm} ac 0
vn sn 0 dc {vcm} ac 0 180
rsp sp INP 1k
rsn sn INN 1k

rl OUTP OUTN 20k
cl OUTP OUTN 2p

xdut VDD 0 INP INN OUTP OUTN EN itadeg

* test currents on inner nets of the P side and the common-mode loop
* Top-level elements reach a net inside xdut by its flattened name, so no cell is changed.
ix 0 xdut.xp dc 0 ac 0
iy 0 xdut.xcore.yp dc 0 ac 0
ig 0 xdut.gp dc 0 ac 0
io 0 xdut.op dc 0 ac 0
ics 0 xdut.xcmfb.cms dc 0 ac 0
icf 0 xdut.vcmfb dc 0 ac 0

.option method=gear

.control
* settle from a supply ramp
tran 0.2u 200u 0 1u uic
let last = length(time) - 1
let idd_tran = -i(vdd)[last]
set run_tran = $curplot

* forbid the transient fallback of a failed operating point
optran 1 1 1 0 0 0
op

* void the run when the operating point is not the settled state
let idd_op = -i(vdd)
let idd_tran = {$run_tran}.idd_tran
let idd_dev = abs(idd_op/idd_tran - 1)
print idd_op idd_tran
if idd_dev gt 1e-3
  echo "Error: operating point differs from the settled transient by $&idd_dev"
  quit 1
end

* node voltages
let v_inp = v(inp)
let v_x = v(xdut.xp)
let v_f = v(xdut.fp)
let v_y = v(xdut.xcore.yp)
let v_g = v(xdut.gp)
let v_o = v(xdut.op)
let v_out_cm = (v(outp) + v(outn))/2
let v_cmref = v(xdut.xcmfb.vcmref)
let v_cms = v(xdut.xcmfb.cms)
let v_dm = v(xdut.xcmfb.dm)
let v_vcmfb = v(xdut.vcmfb)
let v_vr = v(xdut.xcmfb.vr)
let v_vbp = v(xdut.vbp)
let v_sb = v(xdut.xbias.sb)
print v_inp v_x v_f v_y v_g v_o v_out_cm v_cmref v_cms v_dm v_vcmfb v_vr v_vbp v_sb

* input PMOS, both halves of the P side
let mip_id = abs(@n.xdut.xcore.xmip1.nsg13_hv_pmos[ids]) + abs(@n.xdut.xcore.xmip2.nsg13_hv_pmos[ids])
let mip_gm = @n.xdut.xcore.xmip1.nsg13_hv_pmos[gm] + @n.xdut.xcore.xmip2.nsg13_hv_pmos[gm]
let mip_gds = @n.xdut.xcore.xmip1.nsg13_hv_pmos[gds] + @n.xdut.xcore.xmip2.nsg13_hv_pmos[gds]
let mip_vsg = v_x - v_inp
print mip_id mip_gm mip_gds mip_vsg

* shunt, copy, fold sink, common gate and Y source
let m2_id = abs(@n.xdut.xcore.xm2p.nsg13_hv_pmos[ids])
let m2_gm = @n.xdut.xcore.xm2p.nsg13_hv_pmos[gm]
let m2_gds = @n.xdut.xcore.xm2p.nsg13_hv_pmos[gds]
let m2c_id = abs(@n.xdut.xcore.xm2cp.nsg13_hv_pmos[ids])
let m2c_gds = @n.xdut.xcore.xm2cp.nsg13_hv_pmos[gds]
let copy_ratio = m2c_id/m2_id
let m4_id = abs(@n.xdut.xcore.xm4p.nsg13_hv_nmos[ids])
let m4_gds = @n.xdut.xcore.xm4p.nsg13_hv_nmos[gds]
let m3_id = abs(@n.xdut.xcore.xm3p.nsg13_hv_nmos[ids])
let m3_gm = @n.xdut.xcore.xm3p.nsg13_hv_nmos[gm]
let m3_gmb = @n.xdut.xcore.xm3p.nsg13_hv_nmos[gmb]
let m3_gds = @n.xdut.xcore.xm3p.nsg13_hv_nmos[gds]
let m5_id = abs(@n.xdut.xcore.xm5p.nsg13_hv_pmos[ids])
let m5_gds = @n.xdut.xcore.xm5p.nsg13_hv_pmos[gds]
print m2_id m2_gm m2_gds m2c_id m2c_gds copy_ratio m4_id m4_gds m3_id m3_gm m3_gmb m3_gds m5_id m5_gds

* folded cascode
let m6_id = abs(@n.xdut.xtransfer.xm6p.nsg13_hv_nmos[ids])
let m6_gds = @n.xdut.xtransfer.xm6p.nsg13_hv_nmos[gds]
let m6c_id = abs(@n.xdut.xtransfer.xm6cp.nsg13_hv_nmos[ids])
let m6c_gm = @n.xdut.xtransfer.xm6cp.nsg13_hv_nmos[gm]
let m6c_gds = @n.xdut.xtransfer.xm6cp.nsg13_hv_nmos[gds]
let m7_id = abs(@n.xdut.xtransfer.xm7p.nsg13_hv_nmos[ids])
let m7_gm = @n.xdut.xtransfer.xm7p.nsg13_hv_nmos[gm]
let m7_gmb = @n.xdut.xtransfer.xm7p.nsg13_hv_nmos[gmb]
let m7_gds = @n.xdut.xtransfer.xm7p.nsg13_hv_nmos[gds]
let m8_id = abs(@n.xdut.xtransfer.xm8p.nsg13_hv_pmos[ids])
let m8_gds = @n.xdut.xtransfer.xm8p.nsg13_hv_pmos[gds]
let gds_sink_gm7 = (m6_gds + m6c_gds)/m7_gm
print m6_id m6_gds m6c_id m6c_gm m6c_gds m7_id m7_gm m7_gmb m7_gds m8_id m8_gds gds_sink_gm7

* output follower and its sink
let mf_id = abs(@n.xdut.xoutput.xmf1.nsg13_hv_nmos[ids])
let mf_gm = @n.xdut.xoutput.xmf1.nsg13_hv_nmos[gm]
let mf_gmb = @n.xdut.xoutput.xmf1.nsg13_hv_nmos[gmb]
let mf_gds = @n.xdut.xoutput.xmf1.nsg13_hv_nmos[gds]
let mf_vgs = v_o - v(outp)
let mf3_id = abs(@n.xdut.xoutput.xmf3.nsg13_hv_nmos[ids])
let mf3_gds = @n.xdut.xoutput.xmf3.nsg13_hv_nmos[gds]
print mf_id mf_gm mf_gmb mf_gds mf_vgs mf3_id mf3_gds

* common-mode sense pair, mirror and replica
let mc_id = abs(@n.xdut.xcmfb.xmc1.nsg13_hv_pmos[ids])
let mc_gm = @n.xdut.xcmfb.xmc1.nsg13_hv_pmos[gm]
let mc2_id = abs(@n.xdut.xcmfb.xmc2.nsg13_hv_pmos[ids])
let mcn_id = abs(@n.xdut.xcmfb.xmn2.nsg13_hv_nmos[ids])
let mr_id = abs(@n.xdut.xcmfb.xmr.nsg13_hv_nmos[ids])
let mr_gm = @n.xdut.xcmfb.xmr.nsg13_hv_nmos[gm]
let cm_err_mv = 1e3*(v_out_cm - v_cmref)
print mc_id mc_gm mc2_id mcn_id mr_id mr_gm cm_err_mv

* constant-gm reference
let ref_id = abs(@n.xdut.xbias.xmn1.nsg13_hv_nmos[ids])
let ref_gm = @n.xdut.xbias.xmn1.nsg13_hv_nmos[gm]
let ref_vgs = v(xdut.vbn)
let mn2_id = abs(@n.xdut.xbias.xmn2.nsg13_hv_nmos[ids])
let rb_ohm = v_sb/mn2_id
let ref_gm_rb = ref_gm*rb_ohm
print ref_id ref_gm ref_vgs mn2_id rb_ohm ref_gm_rb

* small signal at 1 Hz, one test current at a time
alter vp acmag = 0.5
alter vn acmag = 0.5
ac lin 1 1 1
set run_dm = $curplot
alter vp acmag = 0
alter vn acmag = 0

foreach source ix iy ig io ics icf
  alter $source acmag = 1
  ac lin 1 1 1
  set run_$source = $curplot
  alter $source acmag = 0
end

* output follower gain, differential
let aout = real({$run_dm}.v(outp) - {$run_dm}.v(outn))/real({$run_dm}.v(xdut.op) - {$run_dm}.v(xdut.on))

* impedance at X with the loop closed
let zx_ohm = real({$run_ix}.v(xdut.xp))

* follower loop gain from the admittance matrix of X and Y
* M2 is the only path from Y back to X, so -Y12*Y21/(Y11*Y22) is the return ratio of its gm,
* taken without breaking the loop. The common-mode loop is read the same way at CMS and VCMFB.
let z11 = real({$run_ix}.v(xdut.xp))
let z21 = real({$run_ix}.v(xdut.xcore.yp))
let z12 = real({$run_iy}.v(xdut.xp))
let z22 = real({$run_iy}.v(xdut.xcore.yp))
let det = z11*z22 - z12*z21
let fvf_gx = z22/det
let fvf_gy = z11/det
let fvf_gm2 = -z12/det
let fvf_a = z21/det
let fvf_loop_gain = fvf_a*fvf_gm2/(fvf_gx*fvf_gy)

* signal current from G that reaches O
* M7 hands O a Norton current, so the ratio of the transfer impedances from G and from O to O is
* that current's share.
let fraction_o = real({$run_ig}.v(xdut.op))/real({$run_io}.v(xdut.op))

* common-mode loop gain from the admittance matrix of CMS and VCMFB
let z11 = real({$run_ics}.v(xdut.xcmfb.cms))
let z21 = real({$run_ics}.v(xdut.vcmfb))
let z12 = real({$run_icf}.v(xdut.xcmfb.cms))
let z22 = real({$run_icf}.v(xdut.vcmfb))
let det = z11*z22 - z12*z21
let cm_gcms = z22/det
let cm_gcmfb = z11/det
let cm_loop_gain = -(z12*z21/det^2)/(cm_gcms*cm_gcmfb)

print aout zx_ohm fvf_gx fvf_gy fvf_gm2 fvf_a fvf_loop_gain fraction_o cm_gcms cm_gcmfb cm_loop_gain
.endc
.end
