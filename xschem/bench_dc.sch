v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* xschem/bench_dc.sch  dc testbench of the bias generator, typed out by xschem/bias_benches_sch.py
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {rebar_bias.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} -20 130 0 0 {name=p1 lab=vdd}
C {gnd.sym} 0 -130 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 20 130 0 0 {name=p3 lab=vss_ref}
C {lab_pin.sym} -130 0 0 0 {name=p4 lab=b1_in}
C {lab_pin.sym} 130 -70 0 0 {name=p5 lab=b1}
C {lab_pin.sym} 130 -50 0 0 {name=p6 lab=b2}
C {lab_pin.sym} 130 -30 0 0 {name=p7 lab=b3}
C {lab_pin.sym} 130 -10 0 0 {name=p8 lab=b4}
C {lab_pin.sym} 130 10 0 0 {name=p9 lab=b5}
C {lab_pin.sym} 130 30 0 0 {name=p10 lab=b6}
C {lab_pin.sym} 130 50 0 0 {name=p11 lab=b7}
C {lab_pin.sym} 130 70 0 0 {name=p12 lab=b8}
C {vsource.sym} -600 300 0 0 {name=vsupply value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 270 0 0 {name=p13 lab=vdd}
C {gnd.sym} -600 330 0 0 {name=l14 lab=GND}
C {vsource.sym} -450 300 0 0 {name=vref value=0 savecurrent=false}
C {lab_pin.sym} -450 270 0 0 {name=p15 lab=vss_ref}
C {gnd.sym} -450 330 0 0 {name=l16 lab=GND}
C {isource.sym} -300 300 0 0 {name=iin value="0"}
C {gnd.sym} -300 270 0 0 {name=l17 lab=GND}
C {lab_pin.sym} -300 330 0 0 {name=p18 lab=b1_in}
C {vsource.sym} 0 600 0 0 {name=vb1 value=1.2 savecurrent=false}
C {lab_pin.sym} 0 570 0 0 {name=p19 lab=b1}
C {gnd.sym} 0 630 0 0 {name=l20 lab=GND}
C {vsource.sym} 150 600 0 0 {name=vb2 value=1.2 savecurrent=false}
C {lab_pin.sym} 150 570 0 0 {name=p21 lab=b2}
C {gnd.sym} 150 630 0 0 {name=l22 lab=GND}
C {vsource.sym} 300 600 0 0 {name=vb3 value=1.2 savecurrent=false}
C {lab_pin.sym} 300 570 0 0 {name=p23 lab=b3}
C {gnd.sym} 300 630 0 0 {name=l24 lab=GND}
C {vsource.sym} 450 600 0 0 {name=vb4 value=1.2 savecurrent=false}
C {lab_pin.sym} 450 570 0 0 {name=p25 lab=b4}
C {gnd.sym} 450 630 0 0 {name=l26 lab=GND}
C {vsource.sym} 600 600 0 0 {name=vb5 value=2.1 savecurrent=false}
C {lab_pin.sym} 600 570 0 0 {name=p27 lab=b5}
C {gnd.sym} 600 630 0 0 {name=l28 lab=GND}
C {vsource.sym} 750 600 0 0 {name=vb6 value=2.1 savecurrent=false}
C {lab_pin.sym} 750 570 0 0 {name=p29 lab=b6}
C {gnd.sym} 750 630 0 0 {name=l30 lab=GND}
C {vsource.sym} 900 600 0 0 {name=vb7 value=1.2 savecurrent=false}
C {lab_pin.sym} 900 570 0 0 {name=p31 lab=b7}
C {gnd.sym} 900 630 0 0 {name=l32 lab=GND}
C {vsource.sym} 1050 600 0 0 {name=vb8 value=2.1 savecurrent=false}
C {lab_pin.sym} 1050 570 0 0 {name=p33 lab=b8}
C {gnd.sym} 1050 630 0 0 {name=l34 lab=GND}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 600 0 0 {name=mon model=sg13_hv_nmos spiceprefix=X w=\{mon_w\} l=\{mon_l\} ng=\{mon_ng\} m=1}
C {lab_pin.sym} -580 570 0 0 {name=p35 lab=mon_d}
C {lab_pin.sym} -620 600 0 0 {name=p36 lab=mon_g}
C {gnd.sym} -580 630 0 0 {name=l37 lab=GND}
C {gnd.sym} -580 600 0 0 {name=l38 lab=GND}
C {vsource.sym} -750 600 0 0 {name=vmon_d value=1.65 savecurrent=false}
C {lab_pin.sym} -750 570 0 0 {name=p39 lab=mon_d}
C {gnd.sym} -750 630 0 0 {name=l40 lab=GND}
C {vsource.sym} -900 600 0 0 {name=vmon_g value=0 savecurrent=false}
C {lab_pin.sym} -900 570 0 0 {name=p41 lab=mon_g}
C {gnd.sym} -900 630 0 0 {name=l42 lab=GND}
C {code_shown.sym} -600 -600 0 0 {name=banner only_toplevel=false place=header value="* ----------------------------------------------------------------------
* xschem/bench_dc.spice  netlisted by xschem from xschem/bench_dc.sch
* ----------------------------------------------------------------------"}
C {code_shown.sym} -600 900 0 0 {name=commands only_toplevel=false value=".lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=3.3
.param mon_w=5.45u mon_l=2u mon_ng=1 mon_lo_per_iref=0.624536 mon_hi_per_iref=3.12268
.csparam mon_lo_per_iref=\{mon_lo_per_iref\}
.csparam mon_hi_per_iref=\{mon_hi_per_iref\}
.control
set num_threads=1
op
let iref = i(vref)
let iref_ua = iref * 1e6
print iref_ua
let b1_ratio = -i(vb1) / (10 * iref)
print b1_ratio
let b2_ratio = -i(vb2) / (2 * iref)
print b2_ratio
let b3_ratio = -i(vb3) / (2 * iref)
print b3_ratio
let b4_ratio = -i(vb4) / (2 * iref)
print b4_ratio
let b5_ratio = i(vb5) / (2 * iref)
print b5_ratio
let b6_ratio = i(vb6) / (2 * iref)
print b6_ratio
let b7_ratio = -i(vb7) / (1 * iref)
print b7_ratio
let b8_ratio = i(vb8) / (1 * iref)
print b8_ratio
let r_core = v(xdut.rtop) / iref
set opplot = $curplot
dc vmon_g 0.4 1.8 0.005
let mon_id = -i(vmon_d)
let mon_lo = mon_lo_per_iref * \{$opplot\}.iref
let mon_hi = mon_hi_per_iref * \{$opplot\}.iref
meas dc mon_vgs_lo when mon_id=$&mon_lo
meas dc mon_vgs_hi when mon_id=$&mon_hi
let beta = ((sqrt(2 * mon_hi) - sqrt(2 * mon_lo)) / (mon_vgs_hi - mon_vgs_lo)) ^ 2
let beta_r2_iref_raw = beta * \{$opplot\}.r_core ^ 2 * \{$opplot\}.iref
print beta_r2_iref_raw
.endc"}
