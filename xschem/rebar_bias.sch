v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------
* xschem/rebar_bias.sch  bias generator, typed out by xschem/rebar_bias_sch.py
* ----------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 80 0 0 {name=p_vss_ref lab=vss_ref}
C {ipin.sym} -400 120 0 0 {name=p_b1_in lab=b1_in}
C {opin.sym} -400 160 0 0 {name=p_b1 lab=b1}
C {opin.sym} -400 200 0 0 {name=p_b2 lab=b2}
C {opin.sym} -400 240 0 0 {name=p_b3 lab=b3}
C {opin.sym} -400 280 0 0 {name=p_b4 lab=b4}
C {opin.sym} -400 320 0 0 {name=p_b5 lab=b5}
C {opin.sym} -400 360 0 0 {name=p_b6 lab=b6}
C {opin.sym} -400 400 0 0 {name=p_b7 lab=b7}
C {opin.sym} -400 440 0 0 {name=p_b8 lab=b8}
C {bias_core_pair.sym} 0 0 0 0 {name=xcore}
C {lab_pin.sym} -60 80 0 0 {name=p1 lab=n1}
C {lab_pin.sym} -130 -20 0 0 {name=p2 lab=vgn}
C {lab_pin.sym} -40 -80 0 0 {name=p3 lab=vss}
C {lab_pin.sym} -20 80 0 0 {name=p4 lab=n2}
C {lab_pin.sym} -130 0 0 0 {name=p5 lab=vgn}
C {lab_pin.sym} 0 -80 0 0 {name=p6 lab=rtop}
C {lab_pin.sym} 20 80 0 0 {name=p7 lab=nb}
C {lab_pin.sym} -130 20 0 0 {name=p8 lab=vgn}
C {lab_pin.sym} 40 -80 0 0 {name=p9 lab=vss}
C {lab_pin.sym} 60 80 0 0 {name=p10 lab=vss}
C {bias_core_cascodes.sym} 700 0 0 0 {name=xcas}
C {lab_pin.sym} 640 80 0 0 {name=p11 lab=vgn}
C {lab_pin.sym} 550 -20 0 0 {name=p12 lab=vcn}
C {lab_pin.sym} 660 -80 0 0 {name=p13 lab=n1}
C {lab_pin.sym} 680 80 0 0 {name=p14 lab=vgp}
C {lab_pin.sym} 550 0 0 0 {name=p15 lab=vcn}
C {lab_pin.sym} 700 -80 0 0 {name=p16 lab=n2}
C {lab_pin.sym} 720 80 0 0 {name=p17 lab=vcp}
C {lab_pin.sym} 550 20 0 0 {name=p18 lab=vcn}
C {lab_pin.sym} 740 -80 0 0 {name=p19 lab=nb}
C {lab_pin.sym} 760 80 0 0 {name=p20 lab=vss}
C {bias_core_rppd.sym} 1400 0 0 0 {name=xr}
C {lab_pin.sym} 1380 60 0 0 {name=p21 lab=rtop}
C {lab_pin.sym} 1400 -60 0 0 {name=p22 lab=rmid}
C {lab_pin.sym} 1420 60 0 0 {name=p23 lab=vss}
C {bias_core_rsil.sym} 2100 0 0 0 {name=xrsil}
C {lab_pin.sym} 2080 60 0 0 {name=p24 lab=rmid}
C {lab_pin.sym} 2100 -60 0 0 {name=p25 lab=vss_ref}
C {lab_pin.sym} 2120 60 0 0 {name=p26 lab=vss}
C {bias_pmos_mirror.sym} 0 700 0 0 {name=xpmos}
C {lab_pin.sym} -160 690 0 0 {name=p27 lab=vgp}
C {lab_pin.sym} 160 620 0 0 {name=p28 lab=vgn}
C {lab_pin.sym} 160 640 0 0 {name=p29 lab=vcn}
C {lab_pin.sym} 160 660 0 0 {name=p30 lab=sink_in}
C {lab_pin.sym} 160 680 0 0 {name=p31 lab=vcs}
C {lab_pin.sym} 160 700 0 0 {name=p32 lab=b1_in}
C {lab_pin.sym} 160 720 0 0 {name=p33 lab=b5}
C {lab_pin.sym} 160 740 0 0 {name=p34 lab=b6}
C {lab_pin.sym} 160 760 0 0 {name=p35 lab=b8}
C {lab_pin.sym} 160 780 0 0 {name=p36 lab=vcb}
C {lab_pin.sym} -160 710 0 0 {name=p37 lab=vcp}
C {lab_pin.sym} 100 840 0 0 {name=p38 lab=vdd}
C {lab_pin.sym} 100 560 0 0 {name=p39 lab=vdd}
C {lab_pin.sym} -100 840 0 0 {name=p40 lab=pmos_mid0}
C {lab_pin.sym} -100 560 0 0 {name=p41 lab=pmos_mid1}
C {lab_pin.sym} -60 840 0 0 {name=p42 lab=pmos_mid2}
C {lab_pin.sym} -60 560 0 0 {name=p43 lab=pmos_mid3}
C {lab_pin.sym} -20 840 0 0 {name=p44 lab=pmos_mid4}
C {lab_pin.sym} -20 560 0 0 {name=p45 lab=pmos_mid5}
C {lab_pin.sym} 20 840 0 0 {name=p46 lab=pmos_mid6}
C {lab_pin.sym} 20 560 0 0 {name=p47 lab=pmos_mid7}
C {lab_pin.sym} 60 840 0 0 {name=p48 lab=pmos_mid8}
C {lab_pin.sym} 60 560 0 0 {name=p49 lab=pmos_mid9}
C {bias_sink_mirror.sym} 700 700 0 0 {name=xsink}
C {lab_pin.sym} 540 690 0 0 {name=p50 lab=sink_in}
C {lab_pin.sym} 860 670 0 0 {name=p51 lab=b2}
C {lab_pin.sym} 860 690 0 0 {name=p52 lab=b3}
C {lab_pin.sym} 860 710 0 0 {name=p53 lab=b4}
C {lab_pin.sym} 860 730 0 0 {name=p54 lab=b7}
C {lab_pin.sym} 540 710 0 0 {name=p55 lab=vcs}
C {lab_pin.sym} 740 610 0 0 {name=p56 lab=vss}
C {lab_pin.sym} 760 790 0 0 {name=p57 lab=vss}
C {lab_pin.sym} 640 790 0 0 {name=p58 lab=sink_mid0}
C {lab_pin.sym} 660 610 0 0 {name=p59 lab=sink_mid1}
C {lab_pin.sym} 680 790 0 0 {name=p60 lab=sink_mid2}
C {lab_pin.sym} 700 610 0 0 {name=p61 lab=sink_mid3}
C {lab_pin.sym} 720 790 0 0 {name=p62 lab=sink_mid4}
C {bias_b1_mirror.sym} 1400 700 0 0 {name=xb1}
C {lab_pin.sym} 1250 690 0 0 {name=p63 lab=b1_in}
C {lab_pin.sym} 1550 700 0 0 {name=p64 lab=b1}
C {lab_pin.sym} 1250 710 0 0 {name=p65 lab=vcb}
C {lab_pin.sym} 1420 770 0 0 {name=p66 lab=vss}
C {lab_pin.sym} 1420 630 0 0 {name=p67 lab=vss}
C {lab_pin.sym} 1380 770 0 0 {name=p68 lab=b1_mid0}
C {lab_pin.sym} 1380 630 0 0 {name=p69 lab=b1_mid1}
C {bias_diode_vcn.sym} 2100 700 0 0 {name=xvcn}
C {lab_pin.sym} 2080 760 0 0 {name=p70 lab=vcn}
C {lab_pin.sym} 1970 700 0 0 {name=p71 lab=vcn}
C {lab_pin.sym} 2100 640 0 0 {name=p72 lab=vss}
C {lab_pin.sym} 2120 760 0 0 {name=p73 lab=vss}
C {bias_diode_vcs.sym} 0 1400 0 0 {name=xvcs}
C {lab_pin.sym} -20 1460 0 0 {name=p74 lab=vcs}
C {lab_pin.sym} -130 1400 0 0 {name=p75 lab=vcs}
C {lab_pin.sym} 0 1340 0 0 {name=p76 lab=vss}
C {lab_pin.sym} 20 1460 0 0 {name=p77 lab=vss}
C {bias_diode_vcb.sym} 700 1400 0 0 {name=xvcb}
C {lab_pin.sym} 680 1460 0 0 {name=p78 lab=vcb}
C {lab_pin.sym} 570 1400 0 0 {name=p79 lab=vcb}
C {lab_pin.sym} 700 1340 0 0 {name=p80 lab=vss}
C {lab_pin.sym} 720 1460 0 0 {name=p81 lab=vss}
C {bias_diode_vcp.sym} 1400 1400 0 0 {name=xvcp}
C {lab_pin.sym} 1380 1460 0 0 {name=p82 lab=vcp}
C {lab_pin.sym} 1270 1400 0 0 {name=p83 lab=vcp}
C {lab_pin.sym} 1400 1340 0 0 {name=p84 lab=vdd}
C {lab_pin.sym} 1420 1460 0 0 {name=p85 lab=vdd}
C {bias_startup_sense.sym} 2100 1400 0 0 {name=xsense}
C {lab_pin.sym} 2080 1460 0 0 {name=p86 lab=sense}
C {lab_pin.sym} 1950 1400 0 0 {name=p87 lab=vcn}
C {lab_pin.sym} 2100 1340 0 0 {name=p88 lab=vss}
C {lab_pin.sym} 2120 1460 0 0 {name=p89 lab=vss}
C {bias_startup_pull.sym} 0 2100 0 0 {name=xpull}
C {lab_pin.sym} -40 2170 0 0 {name=p90 lab=vgp}
C {lab_pin.sym} -150 2090 0 0 {name=p91 lab=sense}
C {lab_pin.sym} -20 2030 0 0 {name=p92 lab=vss}
C {lab_pin.sym} 0 2170 0 0 {name=p93 lab=vcp}
C {lab_pin.sym} -150 2110 0 0 {name=p94 lab=sense}
C {lab_pin.sym} 20 2030 0 0 {name=p95 lab=vss}
C {lab_pin.sym} 40 2170 0 0 {name=p96 lab=vss}
C {bias_startup_load.sym} 700 2100 0 0 {name=xload}
C {lab_pin.sym} 680 2160 0 0 {name=p97 lab=sense}
C {lab_pin.sym} 550 2100 0 0 {name=p98 lab=vss}
C {lab_pin.sym} 700 2040 0 0 {name=p99 lab=vdd}
C {lab_pin.sym} 720 2160 0 0 {name=p100 lab=vdd}
