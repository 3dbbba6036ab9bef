v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* xschem/bench_ac.sch  ac testbench of the bias generator, typed out by xschem/bias_benches_sch.py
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
C {isource.sym} -300 300 0 0 {name=iin value="0 ac 1"}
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
* xschem/bench_ac.spice  netlisted by xschem from xschem/bench_ac.sch
* ----------------------------------------------------------------------"}
C {code_shown.sym} -600 900 0 0 {name=commands only_toplevel=false value=".lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=3.3
.control
set num_threads=1
option rshunt=1e12
let topup = 0
repeat 4
alter iin dc = topup
op
let topup = topup + 0.0001 - (-i(vb1))
end
alter iin dc = topup
op
let b1_ua = -i(vb1) * 1e6
let b1_topup_ua = topup * 1e6
if abs(b1_ua - 100) > 0.01
echo Error: b1 carries $&b1_ua uA after the top-up and misses 100 uA by over 0.01 uA
end
print b1_ua
print b1_topup_ua
ac dec 40 1e3 1e10
let gain = mag(i(vb1))
let norm = gain / gain[0]
meas ac f3db_hz when norm = 0.7071 fall = 1
let f3db_mhz = f3db_hz / 1e6
print f3db_mhz
write bench_ac.raw i(vb1) norm
.endc"}
