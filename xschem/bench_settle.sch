v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* xschem/bench_settle.sch  settle testbench of the bias generator, typed out by xschem/bias_benches_sch.py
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
C {vsource.sym} 0 600 0 0 {name=vb1 value="pwl(0 1.2 1e-06 1.2 1.001e-06 2.2)" savecurrent=false}
C {lab_pin.sym} 0 570 0 0 {name=p19 lab=b1}
C {gnd.sym} 0 630 0 0 {name=l20 lab=GND}
C {vsource.sym} 150 600 0 0 {name=vb2 value="pwl(0 1.2 4e-06 1.2 4.001e-06 2.2)" savecurrent=false}
C {lab_pin.sym} 150 570 0 0 {name=p21 lab=b2}
C {gnd.sym} 150 630 0 0 {name=l22 lab=GND}
C {vsource.sym} 300 600 0 0 {name=vb3 value="pwl(0 1.2 7e-06 1.2 7.001e-06 2.2)" savecurrent=false}
C {lab_pin.sym} 300 570 0 0 {name=p23 lab=b3}
C {gnd.sym} 300 630 0 0 {name=l24 lab=GND}
C {vsource.sym} 450 600 0 0 {name=vb4 value="pwl(0 1.2 1e-05 1.2 1.0001e-05 2.2)" savecurrent=false}
C {lab_pin.sym} 450 570 0 0 {name=p25 lab=b4}
C {gnd.sym} 450 630 0 0 {name=l26 lab=GND}
C {vsource.sym} 600 600 0 0 {name=vb5 value="pwl(0 2.1 1.3e-05 2.1 1.3001e-05 1.1)" savecurrent=false}
C {lab_pin.sym} 600 570 0 0 {name=p27 lab=b5}
C {gnd.sym} 600 630 0 0 {name=l28 lab=GND}
C {vsource.sym} 750 600 0 0 {name=vb6 value="pwl(0 2.1 1.6e-05 2.1 1.6001e-05 1.1)" savecurrent=false}
C {lab_pin.sym} 750 570 0 0 {name=p29 lab=b6}
C {gnd.sym} 750 630 0 0 {name=l30 lab=GND}
C {vsource.sym} 900 600 0 0 {name=vb7 value="pwl(0 1.2 1.9e-05 1.2 1.9001e-05 2.2)" savecurrent=false}
C {lab_pin.sym} 900 570 0 0 {name=p31 lab=b7}
C {gnd.sym} 900 630 0 0 {name=l32 lab=GND}
C {vsource.sym} 1050 600 0 0 {name=vb8 value="pwl(0 2.1 2.2e-05 2.1 2.2001e-05 1.1)" savecurrent=false}
C {lab_pin.sym} 1050 570 0 0 {name=p33 lab=b8}
C {gnd.sym} 1050 630 0 0 {name=l34 lab=GND}
C {code_shown.sym} -600 -600 0 0 {name=banner only_toplevel=false place=header value="* ----------------------------------------------------------------------
* xschem/bench_settle.spice  netlisted by xschem from xschem/bench_settle.sch
* ----------------------------------------------------------------------"}
C {code_shown.sym} -600 900 0 0 {name=commands only_toplevel=false value=".lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.param vdd=3.3
.control
set num_threads=1
option method=gear
tran 1e-09 2.5e-05 0 2e-09
let b1_i = -i(vb1)
meas tran b1_end find b1_i at=3.95e-06
let b1_dev = abs(b1_i - b1_end) / abs(b1_end)
meas tran b1_tail max b1_dev from=2.95e-06 to=3.95e-06
meas tran b1_last when b1_dev=0.01 cross=LAST from=1e-06 to=3.95e-06
let b1_ns = (b1_last - 1e-06) * 1e9
print b1_ns
if b1_tail > 0.001
echo Error: b1 moves by over 0.1 percent in the last 1000 ns of its window
end
let b2_i = -i(vb2)
meas tran b2_end find b2_i at=6.95e-06
let b2_dev = abs(b2_i - b2_end) / abs(b2_end)
meas tran b2_tail max b2_dev from=5.95e-06 to=6.95e-06
meas tran b2_last when b2_dev=0.01 cross=LAST from=4e-06 to=6.95e-06
let b2_ns = (b2_last - 4e-06) * 1e9
print b2_ns
if b2_tail > 0.001
echo Error: b2 moves by over 0.1 percent in the last 1000 ns of its window
end
let b3_i = -i(vb3)
meas tran b3_end find b3_i at=9.95e-06
let b3_dev = abs(b3_i - b3_end) / abs(b3_end)
meas tran b3_tail max b3_dev from=8.95e-06 to=9.95e-06
meas tran b3_last when b3_dev=0.01 cross=LAST from=7e-06 to=9.95e-06
let b3_ns = (b3_last - 7e-06) * 1e9
print b3_ns
if b3_tail > 0.001
echo Error: b3 moves by over 0.1 percent in the last 1000 ns of its window
end
let b4_i = -i(vb4)
meas tran b4_end find b4_i at=1.295e-05
let b4_dev = abs(b4_i - b4_end) / abs(b4_end)
meas tran b4_tail max b4_dev from=1.195e-05 to=1.295e-05
meas tran b4_last when b4_dev=0.01 cross=LAST from=1e-05 to=1.295e-05
let b4_ns = (b4_last - 1e-05) * 1e9
print b4_ns
if b4_tail > 0.001
echo Error: b4 moves by over 0.1 percent in the last 1000 ns of its window
end
let b5_i = i(vb5)
meas tran b5_end find b5_i at=1.595e-05
let b5_dev = abs(b5_i - b5_end) / abs(b5_end)
meas tran b5_tail max b5_dev from=1.495e-05 to=1.595e-05
meas tran b5_last when b5_dev=0.01 cross=LAST from=1.3e-05 to=1.595e-05
let b5_ns = (b5_last - 1.3e-05) * 1e9
print b5_ns
if b5_tail > 0.001
echo Error: b5 moves by over 0.1 percent in the last 1000 ns of its window
end
let b6_i = i(vb6)
meas tran b6_end find b6_i at=1.895e-05
let b6_dev = abs(b6_i - b6_end) / abs(b6_end)
meas tran b6_tail max b6_dev from=1.795e-05 to=1.895e-05
meas tran b6_last when b6_dev=0.01 cross=LAST from=1.6e-05 to=1.895e-05
let b6_ns = (b6_last - 1.6e-05) * 1e9
print b6_ns
if b6_tail > 0.001
echo Error: b6 moves by over 0.1 percent in the last 1000 ns of its window
end
let b7_i = -i(vb7)
meas tran b7_end find b7_i at=2.195e-05
let b7_dev = abs(b7_i - b7_end) / abs(b7_end)
meas tran b7_tail max b7_dev from=2.095e-05 to=2.195e-05
meas tran b7_last when b7_dev=0.01 cross=LAST from=1.9e-05 to=2.195e-05
let b7_ns = (b7_last - 1.9e-05) * 1e9
print b7_ns
if b7_tail > 0.001
echo Error: b7 moves by over 0.1 percent in the last 1000 ns of its window
end
let b8_i = i(vb8)
meas tran b8_end find b8_i at=2.495e-05
let b8_dev = abs(b8_i - b8_end) / abs(b8_end)
meas tran b8_tail max b8_dev from=2.395e-05 to=2.495e-05
meas tran b8_last when b8_dev=0.01 cross=LAST from=2.2e-05 to=2.495e-05
let b8_ns = (b8_last - 2.2e-05) * 1e9
print b8_ns
if b8_tail > 0.001
echo Error: b8 moves by over 0.1 percent in the last 1000 ns of its window
end
.endc"}
