v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* xschem/bench_startup.sch  startup testbench of the bias generator, typed out by xschem/bias_benches_sch.py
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
C {vsource.sym} -600 300 0 0 {name=vsupply value="dc \{vrun\} pwl(0 \{vfrom\} 10u \{vrun\})" savecurrent=false}
C {lab_pin.sym} -600 270 0 0 {name=p13 lab=vdd}
C {gnd.sym} -600 330 0 0 {name=l14 lab=GND}
C {vsource.sym} -450 300 0 0 {name=vref value=0 savecurrent=false}
C {lab_pin.sym} -450 270 0 0 {name=p15 lab=vss_ref}
C {gnd.sym} -450 330 0 0 {name=l16 lab=GND}
C {isource.sym} -300 300 0 0 {name=iin value="0"}
C {gnd.sym} -300 270 0 0 {name=l17 lab=GND}
C {lab_pin.sym} -300 330 0 0 {name=p18 lab=b1_in}
C {vsource.sym} 0 600 0 0 {name=vb1 value="dc 1.2 pwl(0 \{1.2*hold\} 10u 1.2)" savecurrent=false}
C {lab_pin.sym} 0 570 0 0 {name=p19 lab=b1}
C {gnd.sym} 0 630 0 0 {name=l20 lab=GND}
C {vsource.sym} 150 600 0 0 {name=vb2 value="dc 1.2 pwl(0 \{1.2*hold\} 10u 1.2)" savecurrent=false}
C {lab_pin.sym} 150 570 0 0 {name=p21 lab=b2}
C {gnd.sym} 150 630 0 0 {name=l22 lab=GND}
C {vsource.sym} 300 600 0 0 {name=vb3 value="dc 1.2 pwl(0 \{1.2*hold\} 10u 1.2)" savecurrent=false}
C {lab_pin.sym} 300 570 0 0 {name=p23 lab=b3}
C {gnd.sym} 300 630 0 0 {name=l24 lab=GND}
C {vsource.sym} 450 600 0 0 {name=vb4 value="dc 1.2 pwl(0 \{1.2*hold\} 10u 1.2)" savecurrent=false}
C {lab_pin.sym} 450 570 0 0 {name=p25 lab=b4}
C {gnd.sym} 450 630 0 0 {name=l26 lab=GND}
C {vsource.sym} 600 600 0 0 {name=vb5 value="dc 2.1 pwl(0 \{2.1*hold\} 10u 2.1)" savecurrent=false}
C {lab_pin.sym} 600 570 0 0 {name=p27 lab=b5}
C {gnd.sym} 600 630 0 0 {name=l28 lab=GND}
C {vsource.sym} 750 600 0 0 {name=vb6 value="dc 2.1 pwl(0 \{2.1*hold\} 10u 2.1)" savecurrent=false}
C {lab_pin.sym} 750 570 0 0 {name=p29 lab=b6}
C {gnd.sym} 750 630 0 0 {name=l30 lab=GND}
C {vsource.sym} 900 600 0 0 {name=vb7 value="dc 1.2 pwl(0 \{1.2*hold\} 10u 1.2)" savecurrent=false}
C {lab_pin.sym} 900 570 0 0 {name=p31 lab=b7}
C {gnd.sym} 900 630 0 0 {name=l32 lab=GND}
C {vsource.sym} 1050 600 0 0 {name=vb8 value="dc 2.1 pwl(0 \{2.1*hold\} 10u 2.1)" savecurrent=false}
C {lab_pin.sym} 1050 570 0 0 {name=p33 lab=b8}
C {gnd.sym} 1050 630 0 0 {name=l34 lab=GND}
C {res.sym} -300 600 0 0 {name=rsense value=1T}
C {lab_pin.sym} -300 570 0 0 {name=p35 lab=xdut.sense}
C {gnd.sym} -300 630 0 0 {name=l36 lab=GND}
C {code_shown.sym} -600 -600 0 0 {name=banner only_toplevel=false place=header value="* ----------------------------------------------------------------------
* xschem/bench_startup.spice  netlisted by xschem from xschem/bench_startup.sch
* ----------------------------------------------------------------------"}
C {code_shown.sym} -600 900 0 0 {name=commands only_toplevel=false value=".lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=3.3
.param vrun=\{vdd\} vfrom=0 vic=0 vgnic=0 hold=1
.ic v(xdut.vgn)=\{vgnic\} v(xdut.vcn)=0 v(xdut.n1)=0 v(xdut.n2)=0 v(xdut.nb)=0 v(xdut.rtop)=0 v(xdut.vgp)=\{vic\} v(xdut.vcp)=\{vic\} v(xdut.pmos_mid0)=\{vic\} v(xdut.pmos_mid1)=\{vic\} v(xdut.pmos_mid2)=\{vic\} v(xdut.sense)=\{vic\}
.control
set num_threads=1
op
let iref = i(vref)
set opplot = $curplot
alter rsense = 1
op
let startup_off_change_pct = 100 * (\{$opplot\}.iref - i(vref)) / \{$opplot\}.iref
print startup_off_change_pct
let sense_short_mv = v(xdut.sense) * 1e3
if abs(sense_short_mv) > 0.1
echo Error: rsense leaves the sense node above 0.1 mV
end
alter rsense = 1T
tran 50n 30u
let iref_t = i(vref)
let target = 0.9 * \{$opplot\}.iref
meas tran t90_ramp_s when iref_t=$&target rise=1
let t90_ramp_us = t90_ramp_s * 1e6
print t90_ramp_us
set kept_ramp = \"$&t90_ramp_us\"
write bench_startup_ramp.raw v(vdd) i(vref) v(xdut.vgn) v(xdut.vcn) v(xdut.n1) v(xdut.n2) v(xdut.nb) v(xdut.rtop) v(xdut.vgp) v(xdut.vcp) v(xdut.pmos_mid0) v(xdut.pmos_mid1) v(xdut.pmos_mid2) v(xdut.sense)
alterparam hold=0
reset
tran 50n 30u
let iref_t = i(vref)
let target = 0.9 * \{$opplot\}.iref
meas tran t90_ramp_rising_s when iref_t=$&target rise=1
let t90_ramp_rising_us = t90_ramp_rising_s * 1e6
print t90_ramp_rising_us
set kept_ramp_rising = \"$&t90_ramp_rising_us\"
write bench_startup_ramp_rising.raw v(vdd) i(vref) v(xdut.vgn) v(xdut.vcn) v(xdut.n1) v(xdut.n2) v(xdut.nb) v(xdut.rtop) v(xdut.vgp) v(xdut.vcp) v(xdut.pmos_mid0) v(xdut.pmos_mid1) v(xdut.pmos_mid2) v(xdut.sense)
let ramps = vector(2) * 0 + 1e30
let ramps[0] = $kept_ramp
let ramps[1] = $kept_ramp_rising
let t90_us = vecmax(ramps)
print t90_us
alterparam hold=1
alterparam vic=3
alterparam vrun=3
alterparam vfrom=3
alterparam vgnic=0
reset
tran 50n 20u
let iref_t = i(vref)
let final_3v0_ua = iref_t[length(iref_t) - 1] * 1e6
print final_3v0_ua
set kept_3v0 = \"$&final_3v0_ua\"
meas tran iref_pp_3v0 pp iref_t from=18u to=20u
let tail_3v0_ua = iref_pp_3v0 * 1e6
print tail_3v0_ua
let first_3v0_vgn = v(xdut.vgn)[0]
print first_3v0_vgn
let first_3v0_vcn = v(xdut.vcn)[0]
print first_3v0_vcn
let first_3v0_n1 = v(xdut.n1)[0]
print first_3v0_n1
let first_3v0_n2 = v(xdut.n2)[0]
print first_3v0_n2
let first_3v0_nb = v(xdut.nb)[0]
print first_3v0_nb
let first_3v0_rtop = v(xdut.rtop)[0]
print first_3v0_rtop
let first_3v0_vgp = v(xdut.vgp)[0]
print first_3v0_vgp
let first_3v0_vcp = v(xdut.vcp)[0]
print first_3v0_vcp
let first_3v0_pmos_mid0 = v(xdut.pmos_mid0)[0]
print first_3v0_pmos_mid0
let first_3v0_pmos_mid1 = v(xdut.pmos_mid1)[0]
print first_3v0_pmos_mid1
let first_3v0_pmos_mid2 = v(xdut.pmos_mid2)[0]
print first_3v0_pmos_mid2
let first_3v0_sense = v(xdut.sense)[0]
print first_3v0_sense
write bench_startup_3v0.raw v(vdd) i(vref) v(xdut.vgn) v(xdut.vcn) v(xdut.n1) v(xdut.n2) v(xdut.nb) v(xdut.rtop) v(xdut.vgp) v(xdut.vcp) v(xdut.pmos_mid0) v(xdut.pmos_mid1) v(xdut.pmos_mid2) v(xdut.sense)
alterparam vic=3
alterparam vrun=3
alterparam vfrom=3
alterparam vgnic=3
reset
tran 50n 20u
let iref_t = i(vref)
let final_3v0_vgn_vdd_ua = iref_t[length(iref_t) - 1] * 1e6
print final_3v0_vgn_vdd_ua
set kept_3v0_vgn_vdd = \"$&final_3v0_vgn_vdd_ua\"
meas tran iref_pp_3v0_vgn_vdd pp iref_t from=18u to=20u
let tail_3v0_vgn_vdd_ua = iref_pp_3v0_vgn_vdd * 1e6
print tail_3v0_vgn_vdd_ua
let first_3v0_vgn_vdd_vgn = v(xdut.vgn)[0]
print first_3v0_vgn_vdd_vgn
let first_3v0_vgn_vdd_vcn = v(xdut.vcn)[0]
print first_3v0_vgn_vdd_vcn
let first_3v0_vgn_vdd_n1 = v(xdut.n1)[0]
print first_3v0_vgn_vdd_n1
let first_3v0_vgn_vdd_n2 = v(xdut.n2)[0]
print first_3v0_vgn_vdd_n2
let first_3v0_vgn_vdd_nb = v(xdut.nb)[0]
print first_3v0_vgn_vdd_nb
let first_3v0_vgn_vdd_rtop = v(xdut.rtop)[0]
print first_3v0_vgn_vdd_rtop
let first_3v0_vgn_vdd_vgp = v(xdut.vgp)[0]
print first_3v0_vgn_vdd_vgp
let first_3v0_vgn_vdd_vcp = v(xdut.vcp)[0]
print first_3v0_vgn_vdd_vcp
let first_3v0_vgn_vdd_pmos_mid0 = v(xdut.pmos_mid0)[0]
print first_3v0_vgn_vdd_pmos_mid0
let first_3v0_vgn_vdd_pmos_mid1 = v(xdut.pmos_mid1)[0]
print first_3v0_vgn_vdd_pmos_mid1
let first_3v0_vgn_vdd_pmos_mid2 = v(xdut.pmos_mid2)[0]
print first_3v0_vgn_vdd_pmos_mid2
let first_3v0_vgn_vdd_sense = v(xdut.sense)[0]
print first_3v0_vgn_vdd_sense
write bench_startup_3v0_vgn_vdd.raw v(vdd) i(vref) v(xdut.vgn) v(xdut.vcn) v(xdut.n1) v(xdut.n2) v(xdut.nb) v(xdut.rtop) v(xdut.vgp) v(xdut.vcp) v(xdut.pmos_mid0) v(xdut.pmos_mid1) v(xdut.pmos_mid2) v(xdut.sense)
alterparam vic=3
alterparam vrun=3
alterparam vfrom=3
alterparam vgnic=1.2
reset
tran 50n 20u
let iref_t = i(vref)
let final_3v0_vgn_1v2_ua = iref_t[length(iref_t) - 1] * 1e6
print final_3v0_vgn_1v2_ua
set kept_3v0_vgn_1v2 = \"$&final_3v0_vgn_1v2_ua\"
meas tran iref_pp_3v0_vgn_1v2 pp iref_t from=18u to=20u
let tail_3v0_vgn_1v2_ua = iref_pp_3v0_vgn_1v2 * 1e6
print tail_3v0_vgn_1v2_ua
let first_3v0_vgn_1v2_vgn = v(xdut.vgn)[0]
print first_3v0_vgn_1v2_vgn
let first_3v0_vgn_1v2_vcn = v(xdut.vcn)[0]
print first_3v0_vgn_1v2_vcn
let first_3v0_vgn_1v2_n1 = v(xdut.n1)[0]
print first_3v0_vgn_1v2_n1
let first_3v0_vgn_1v2_n2 = v(xdut.n2)[0]
print first_3v0_vgn_1v2_n2
let first_3v0_vgn_1v2_nb = v(xdut.nb)[0]
print first_3v0_vgn_1v2_nb
let first_3v0_vgn_1v2_rtop = v(xdut.rtop)[0]
print first_3v0_vgn_1v2_rtop
let first_3v0_vgn_1v2_vgp = v(xdut.vgp)[0]
print first_3v0_vgn_1v2_vgp
let first_3v0_vgn_1v2_vcp = v(xdut.vcp)[0]
print first_3v0_vgn_1v2_vcp
let first_3v0_vgn_1v2_pmos_mid0 = v(xdut.pmos_mid0)[0]
print first_3v0_vgn_1v2_pmos_mid0
let first_3v0_vgn_1v2_pmos_mid1 = v(xdut.pmos_mid1)[0]
print first_3v0_vgn_1v2_pmos_mid1
let first_3v0_vgn_1v2_pmos_mid2 = v(xdut.pmos_mid2)[0]
print first_3v0_vgn_1v2_pmos_mid2
let first_3v0_vgn_1v2_sense = v(xdut.sense)[0]
print first_3v0_vgn_1v2_sense
write bench_startup_3v0_vgn_1v2.raw v(vdd) i(vref) v(xdut.vgn) v(xdut.vcn) v(xdut.n1) v(xdut.n2) v(xdut.nb) v(xdut.rtop) v(xdut.vgp) v(xdut.vcp) v(xdut.pmos_mid0) v(xdut.pmos_mid1) v(xdut.pmos_mid2) v(xdut.sense)
alterparam vic=3.3
alterparam vrun=3.3
alterparam vfrom=3.3
alterparam vgnic=0
reset
tran 50n 20u
let iref_t = i(vref)
let final_3v3_ua = iref_t[length(iref_t) - 1] * 1e6
print final_3v3_ua
set kept_3v3 = \"$&final_3v3_ua\"
meas tran iref_pp_3v3 pp iref_t from=18u to=20u
let tail_3v3_ua = iref_pp_3v3 * 1e6
print tail_3v3_ua
let first_3v3_vgn = v(xdut.vgn)[0]
print first_3v3_vgn
let first_3v3_vcn = v(xdut.vcn)[0]
print first_3v3_vcn
let first_3v3_n1 = v(xdut.n1)[0]
print first_3v3_n1
let first_3v3_n2 = v(xdut.n2)[0]
print first_3v3_n2
let first_3v3_nb = v(xdut.nb)[0]
print first_3v3_nb
let first_3v3_rtop = v(xdut.rtop)[0]
print first_3v3_rtop
let first_3v3_vgp = v(xdut.vgp)[0]
print first_3v3_vgp
let first_3v3_vcp = v(xdut.vcp)[0]
print first_3v3_vcp
let first_3v3_pmos_mid0 = v(xdut.pmos_mid0)[0]
print first_3v3_pmos_mid0
let first_3v3_pmos_mid1 = v(xdut.pmos_mid1)[0]
print first_3v3_pmos_mid1
let first_3v3_pmos_mid2 = v(xdut.pmos_mid2)[0]
print first_3v3_pmos_mid2
let first_3v3_sense = v(xdut.sense)[0]
print first_3v3_sense
write bench_startup_3v3.raw v(vdd) i(vref) v(xdut.vgn) v(xdut.vcn) v(xdut.n1) v(xdut.n2) v(xdut.nb) v(xdut.rtop) v(xdut.vgp) v(xdut.vcp) v(xdut.pmos_mid0) v(xdut.pmos_mid1) v(xdut.pmos_mid2) v(xdut.sense)
alterparam vic=3.3
alterparam vrun=3.3
alterparam vfrom=3.3
alterparam vgnic=3.3
reset
tran 50n 20u
let iref_t = i(vref)
let final_3v3_vgn_vdd_ua = iref_t[length(iref_t) - 1] * 1e6
print final_3v3_vgn_vdd_ua
set kept_3v3_vgn_vdd = \"$&final_3v3_vgn_vdd_ua\"
meas tran iref_pp_3v3_vgn_vdd pp iref_t from=18u to=20u
let tail_3v3_vgn_vdd_ua = iref_pp_3v3_vgn_vdd * 1e6
print tail_3v3_vgn_vdd_ua
let first_3v3_vgn_vdd_vgn = v(xdut.vgn)[0]
print first_3v3_vgn_vdd_vgn
let first_3v3_vgn_vdd_vcn = v(xdut.vcn)[0]
print first_3v3_vgn_vdd_vcn
let first_3v3_vgn_vdd_n1 = v(xdut.n1)[0]
print first_3v3_vgn_vdd_n1
let first_3v3_vgn_vdd_n2 = v(xdut.n2)[0]
print first_3v3_vgn_vdd_n2
let first_3v3_vgn_vdd_nb = v(xdut.nb)[0]
print first_3v3_vgn_vdd_nb
let first_3v3_vgn_vdd_rtop = v(xdut.rtop)[0]
print first_3v3_vgn_vdd_rtop
let first_3v3_vgn_vdd_vgp = v(xdut.vgp)[0]
print first_3v3_vgn_vdd_vgp
let first_3v3_vgn_vdd_vcp = v(xdut.vcp)[0]
print first_3v3_vgn_vdd_vcp
let first_3v3_vgn_vdd_pmos_mid0 = v(xdut.pmos_mid0)[0]
print first_3v3_vgn_vdd_pmos_mid0
let first_3v3_vgn_vdd_pmos_mid1 = v(xdut.pmos_mid1)[0]
print first_3v3_vgn_vdd_pmos_mid1
let first_3v3_vgn_vdd_pmos_mid2 = v(xdut.pmos_mid2)[0]
print first_3v3_vgn_vdd_pmos_mid2
let first_3v3_vgn_vdd_sense = v(xdut.sense)[0]
print first_3v3_vgn_vdd_sense
write bench_startup_3v3_vgn_vdd.raw v(vdd) i(vref) v(xdut.vgn) v(xdut.vcn) v(xdut.n1) v(xdut.n2) v(xdut.nb) v(xdut.rtop) v(xdut.vgp) v(xdut.vcp) v(xdut.pmos_mid0) v(xdut.pmos_mid1) v(xdut.pmos_mid2) v(xdut.sense)
alterparam vic=3.3
alterparam vrun=3.3
alterparam vfrom=3.3
alterparam vgnic=1.2
reset
tran 50n 20u
let iref_t = i(vref)
let final_3v3_vgn_1v2_ua = iref_t[length(iref_t) - 1] * 1e6
print final_3v3_vgn_1v2_ua
set kept_3v3_vgn_1v2 = \"$&final_3v3_vgn_1v2_ua\"
meas tran iref_pp_3v3_vgn_1v2 pp iref_t from=18u to=20u
let tail_3v3_vgn_1v2_ua = iref_pp_3v3_vgn_1v2 * 1e6
print tail_3v3_vgn_1v2_ua
let first_3v3_vgn_1v2_vgn = v(xdut.vgn)[0]
print first_3v3_vgn_1v2_vgn
let first_3v3_vgn_1v2_vcn = v(xdut.vcn)[0]
print first_3v3_vgn_1v2_vcn
let first_3v3_vgn_1v2_n1 = v(xdut.n1)[0]
print first_3v3_vgn_1v2_n1
let first_3v3_vgn_1v2_n2 = v(xdut.n2)[0]
print first_3v3_vgn_1v2_n2
let first_3v3_vgn_1v2_nb = v(xdut.nb)[0]
print first_3v3_vgn_1v2_nb
let first_3v3_vgn_1v2_rtop = v(xdut.rtop)[0]
print first_3v3_vgn_1v2_rtop
let first_3v3_vgn_1v2_vgp = v(xdut.vgp)[0]
print first_3v3_vgn_1v2_vgp
let first_3v3_vgn_1v2_vcp = v(xdut.vcp)[0]
print first_3v3_vgn_1v2_vcp
let first_3v3_vgn_1v2_pmos_mid0 = v(xdut.pmos_mid0)[0]
print first_3v3_vgn_1v2_pmos_mid0
let first_3v3_vgn_1v2_pmos_mid1 = v(xdut.pmos_mid1)[0]
print first_3v3_vgn_1v2_pmos_mid1
let first_3v3_vgn_1v2_pmos_mid2 = v(xdut.pmos_mid2)[0]
print first_3v3_vgn_1v2_pmos_mid2
let first_3v3_vgn_1v2_sense = v(xdut.sense)[0]
print first_3v3_vgn_1v2_sense
write bench_startup_3v3_vgn_1v2.raw v(vdd) i(vref) v(xdut.vgn) v(xdut.vcn) v(xdut.n1) v(xdut.n2) v(xdut.nb) v(xdut.rtop) v(xdut.vgp) v(xdut.vcp) v(xdut.pmos_mid0) v(xdut.pmos_mid1) v(xdut.pmos_mid2) v(xdut.sense)
alterparam vic=3.6
alterparam vrun=3.6
alterparam vfrom=3.6
alterparam vgnic=0
reset
tran 50n 20u
let iref_t = i(vref)
let final_3v6_ua = iref_t[length(iref_t) - 1] * 1e6
print final_3v6_ua
set kept_3v6 = \"$&final_3v6_ua\"
meas tran iref_pp_3v6 pp iref_t from=18u to=20u
let tail_3v6_ua = iref_pp_3v6 * 1e6
print tail_3v6_ua
let first_3v6_vgn = v(xdut.vgn)[0]
print first_3v6_vgn
let first_3v6_vcn = v(xdut.vcn)[0]
print first_3v6_vcn
let first_3v6_n1 = v(xdut.n1)[0]
print first_3v6_n1
let first_3v6_n2 = v(xdut.n2)[0]
print first_3v6_n2
let first_3v6_nb = v(xdut.nb)[0]
print first_3v6_nb
let first_3v6_rtop = v(xdut.rtop)[0]
print first_3v6_rtop
let first_3v6_vgp = v(xdut.vgp)[0]
print first_3v6_vgp
let first_3v6_vcp = v(xdut.vcp)[0]
print first_3v6_vcp
let first_3v6_pmos_mid0 = v(xdut.pmos_mid0)[0]
print first_3v6_pmos_mid0
let first_3v6_pmos_mid1 = v(xdut.pmos_mid1)[0]
print first_3v6_pmos_mid1
let first_3v6_pmos_mid2 = v(xdut.pmos_mid2)[0]
print first_3v6_pmos_mid2
let first_3v6_sense = v(xdut.sense)[0]
print first_3v6_sense
write bench_startup_3v6.raw v(vdd) i(vref) v(xdut.vgn) v(xdut.vcn) v(xdut.n1) v(xdut.n2) v(xdut.nb) v(xdut.rtop) v(xdut.vgp) v(xdut.vcp) v(xdut.pmos_mid0) v(xdut.pmos_mid1) v(xdut.pmos_mid2) v(xdut.sense)
alterparam vic=3.6
alterparam vrun=3.6
alterparam vfrom=3.6
alterparam vgnic=3.6
reset
tran 50n 20u
let iref_t = i(vref)
let final_3v6_vgn_vdd_ua = iref_t[length(iref_t) - 1] * 1e6
print final_3v6_vgn_vdd_ua
set kept_3v6_vgn_vdd = \"$&final_3v6_vgn_vdd_ua\"
meas tran iref_pp_3v6_vgn_vdd pp iref_t from=18u to=20u
let tail_3v6_vgn_vdd_ua = iref_pp_3v6_vgn_vdd * 1e6
print tail_3v6_vgn_vdd_ua
let first_3v6_vgn_vdd_vgn = v(xdut.vgn)[0]
print first_3v6_vgn_vdd_vgn
let first_3v6_vgn_vdd_vcn = v(xdut.vcn)[0]
print first_3v6_vgn_vdd_vcn
let first_3v6_vgn_vdd_n1 = v(xdut.n1)[0]
print first_3v6_vgn_vdd_n1
let first_3v6_vgn_vdd_n2 = v(xdut.n2)[0]
print first_3v6_vgn_vdd_n2
let first_3v6_vgn_vdd_nb = v(xdut.nb)[0]
print first_3v6_vgn_vdd_nb
let first_3v6_vgn_vdd_rtop = v(xdut.rtop)[0]
print first_3v6_vgn_vdd_rtop
let first_3v6_vgn_vdd_vgp = v(xdut.vgp)[0]
print first_3v6_vgn_vdd_vgp
let first_3v6_vgn_vdd_vcp = v(xdut.vcp)[0]
print first_3v6_vgn_vdd_vcp
let first_3v6_vgn_vdd_pmos_mid0 = v(xdut.pmos_mid0)[0]
print first_3v6_vgn_vdd_pmos_mid0
let first_3v6_vgn_vdd_pmos_mid1 = v(xdut.pmos_mid1)[0]
print first_3v6_vgn_vdd_pmos_mid1
let first_3v6_vgn_vdd_pmos_mid2 = v(xdut.pmos_mid2)[0]
print first_3v6_vgn_vdd_pmos_mid2
let first_3v6_vgn_vdd_sense = v(xdut.sense)[0]
print first_3v6_vgn_vdd_sense
write bench_startup_3v6_vgn_vdd.raw v(vdd) i(vref) v(xdut.vgn) v(xdut.vcn) v(xdut.n1) v(xdut.n2) v(xdut.nb) v(xdut.rtop) v(xdut.vgp) v(xdut.vcp) v(xdut.pmos_mid0) v(xdut.pmos_mid1) v(xdut.pmos_mid2) v(xdut.sense)
alterparam vic=3.6
alterparam vrun=3.6
alterparam vfrom=3.6
alterparam vgnic=1.2
reset
tran 50n 20u
let iref_t = i(vref)
let final_3v6_vgn_1v2_ua = iref_t[length(iref_t) - 1] * 1e6
print final_3v6_vgn_1v2_ua
set kept_3v6_vgn_1v2 = \"$&final_3v6_vgn_1v2_ua\"
meas tran iref_pp_3v6_vgn_1v2 pp iref_t from=18u to=20u
let tail_3v6_vgn_1v2_ua = iref_pp_3v6_vgn_1v2 * 1e6
print tail_3v6_vgn_1v2_ua
let first_3v6_vgn_1v2_vgn = v(xdut.vgn)[0]
print first_3v6_vgn_1v2_vgn
let first_3v6_vgn_1v2_vcn = v(xdut.vcn)[0]
print first_3v6_vgn_1v2_vcn
let first_3v6_vgn_1v2_n1 = v(xdut.n1)[0]
print first_3v6_vgn_1v2_n1
let first_3v6_vgn_1v2_n2 = v(xdut.n2)[0]
print first_3v6_vgn_1v2_n2
let first_3v6_vgn_1v2_nb = v(xdut.nb)[0]
print first_3v6_vgn_1v2_nb
let first_3v6_vgn_1v2_rtop = v(xdut.rtop)[0]
print first_3v6_vgn_1v2_rtop
let first_3v6_vgn_1v2_vgp = v(xdut.vgp)[0]
print first_3v6_vgn_1v2_vgp
let first_3v6_vgn_1v2_vcp = v(xdut.vcp)[0]
print first_3v6_vgn_1v2_vcp
let first_3v6_vgn_1v2_pmos_mid0 = v(xdut.pmos_mid0)[0]
print first_3v6_vgn_1v2_pmos_mid0
let first_3v6_vgn_1v2_pmos_mid1 = v(xdut.pmos_mid1)[0]
print first_3v6_vgn_1v2_pmos_mid1
let first_3v6_vgn_1v2_pmos_mid2 = v(xdut.pmos_mid2)[0]
print first_3v6_vgn_1v2_pmos_mid2
let first_3v6_vgn_1v2_sense = v(xdut.sense)[0]
print first_3v6_vgn_1v2_sense
write bench_startup_3v6_vgn_1v2.raw v(vdd) i(vref) v(xdut.vgn) v(xdut.vcn) v(xdut.n1) v(xdut.n2) v(xdut.nb) v(xdut.rtop) v(xdut.vgp) v(xdut.vcp) v(xdut.pmos_mid0) v(xdut.pmos_mid1) v(xdut.pmos_mid2) v(xdut.sense)
let finals = vector(9) * 0 + -1e30
let finals[0] = $kept_3v0
let finals[1] = $kept_3v0_vgn_vdd
let finals[2] = $kept_3v0_vgn_1v2
let finals[3] = $kept_3v3
let finals[4] = $kept_3v3_vgn_vdd
let finals[5] = $kept_3v3_vgn_1v2
let finals[6] = $kept_3v6
let finals[7] = $kept_3v6_vgn_vdd
let finals[8] = $kept_3v6_vgn_1v2
let forced_min_ua = vecmin(finals)
print forced_min_ua
.endc"}
