v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* xschem/bench_supply.sch  supply testbench of the bias generator, typed out by xschem/bias_benches_sch.py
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
C {code_shown.sym} -600 -600 0 0 {name=banner only_toplevel=false place=header value="* ----------------------------------------------------------------------
* xschem/bench_supply.spice  netlisted by xschem from xschem/bench_supply.sch
* ----------------------------------------------------------------------"}
C {code_shown.sym} -600 900 0 0 {name=commands only_toplevel=false value=".lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=3.3
.control
set num_threads=1
dc vsupply 3.0 3.6 0.6
let iref = i(vref)
let iref_pct = 100 * (iref[1] / iref[0] - 1)
print iref_pct
let out_b1 = -i(vb1)
let b1_pct = 100 * (out_b1[1] / out_b1[0] - 1)
print b1_pct
let out_b2 = -i(vb2)
let b2_pct = 100 * (out_b2[1] / out_b2[0] - 1)
print b2_pct
let out_b3 = -i(vb3)
let b3_pct = 100 * (out_b3[1] / out_b3[0] - 1)
print b3_pct
let out_b4 = -i(vb4)
let b4_pct = 100 * (out_b4[1] / out_b4[0] - 1)
print b4_pct
let out_b5 = i(vb5)
let b5_pct = 100 * (out_b5[1] / out_b5[0] - 1)
print b5_pct
let out_b6 = i(vb6)
let b6_pct = 100 * (out_b6[1] / out_b6[0] - 1)
print b6_pct
let out_b7 = -i(vb7)
let b7_pct = 100 * (out_b7[1] / out_b7[0] - 1)
print b7_pct
let out_b8 = i(vb8)
let b8_pct = 100 * (out_b8[1] / out_b8[0] - 1)
print b8_pct
.endc"}
