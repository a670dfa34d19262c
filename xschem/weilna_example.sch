v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Weilna in a 50 ohm test set at tt, 1.2 V: Vss measures the current that leaves the IP,} -700 -570 0 0 0.3 0.3 {}
T {pd and lp are held low (awake, full power), Iref feeds 10 uA from vdd into iref.} -700 -540 0 0 0.3 0.3 {}
T {Add the folder of weilna.sym to XSCHEM_LIBRARY_PATH. The .include path holds where the netlist runs} -700 -500 0 0 0.3 0.3 {}
T {in build/xschem/ of the repository, as make xschem-check runs it; elsewhere, change it.} -700 -470 0 0 0.3 0.3 {}
N -200 -40 -150 -40 {lab=rf_in}
N -200 0 -150 0 {lab=iref}
N -200 40 -150 40 {lab=pd}
N -200 80 -150 80 {lab=lp}
N 150 -40 200 -40 {lab=rf_out}
N 150 0 200 0 {lab=mix_out}
N 0 -130 0 -90 {lab=vdd}
N 0 130 0 170 {lab=vss}
N -700 -350 -700 -330 {lab=vdd}
N -700 -270 -700 -250 {lab=GND}
N -580 -350 -580 -330 {lab=vdd}
N -580 -270 -580 -250 {lab=iref}
N -460 -350 -460 -330 {lab=pd}
N -460 -270 -460 -250 {lab=GND}
N -340 -350 -340 -330 {lab=vss}
N -340 -270 -340 -250 {lab=GND}
N -220 -350 -220 -330 {lab=lp}
N -220 -270 -220 -250 {lab=GND}
N 300 -350 300 -330 {lab=rf_in}
N 300 -270 300 -250 {lab=GND}
N 520 -350 520 -330 {lab=rf_out}
N 520 -270 520 -250 {lab=GND}
N 740 -350 740 -330 {lab=mix_out}
N 740 -270 740 -250 {lab=GND}
C {weilna.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -200 -40 0 0 {name=p1 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} -200 0 0 0 {name=p2 sig_type=std_logic lab=iref}
C {lab_pin.sym} -200 40 0 0 {name=p3 sig_type=std_logic lab=pd}
C {lab_pin.sym} -200 80 0 0 {name=p16 sig_type=std_logic lab=lp}
C {lab_pin.sym} 200 -40 0 1 {name=p4 sig_type=std_logic lab=rf_out}
C {lab_pin.sym} 200 0 0 1 {name=p5 sig_type=std_logic lab=mix_out}
C {lab_pin.sym} 0 -130 1 0 {name=p6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 170 3 0 {name=p7 sig_type=std_logic lab=vss}
C {vsource.sym} -700 -300 0 0 {name=Vdd value=1.2 savecurrent=false}
C {lab_pin.sym} -700 -350 1 0 {name=p8 sig_type=std_logic lab=vdd}
C {gnd.sym} -700 -250 0 0 {name=l1 lab=GND}
C {isource.sym} -580 -300 0 0 {name=Iref value=10u}
C {lab_pin.sym} -580 -350 1 0 {name=p9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -580 -250 3 0 {name=p10 sig_type=std_logic lab=iref}
C {vsource.sym} -460 -300 0 0 {name=Vpd value=0 savecurrent=false}
C {lab_pin.sym} -460 -350 1 0 {name=p11 sig_type=std_logic lab=pd}
C {gnd.sym} -460 -250 0 0 {name=l2 lab=GND}
C {vsource.sym} -340 -300 0 0 {name=Vss value=0 savecurrent=false}
C {lab_pin.sym} -340 -350 1 0 {name=p12 sig_type=std_logic lab=vss}
C {gnd.sym} -340 -250 0 0 {name=l3 lab=GND}
C {vsource.sym} -220 -300 0 0 {name=Vlp value=0 savecurrent=false}
C {lab_pin.sym} -220 -350 1 0 {name=p17 sig_type=std_logic lab=lp}
C {gnd.sym} -220 -250 0 0 {name=l7 lab=GND}
C {vsource.sym} 300 -300 0 0 {name=Vp1 value="dc 0 ac 1 portnum 1 z0 50" savecurrent=false}
C {lab_pin.sym} 300 -350 1 0 {name=p13 sig_type=std_logic lab=rf_in}
C {gnd.sym} 300 -250 0 0 {name=l4 lab=GND}
C {vsource.sym} 520 -300 0 0 {name=Vp2 value="dc 0 ac 0 portnum 2 z0 50" savecurrent=false}
C {lab_pin.sym} 520 -350 1 0 {name=p14 sig_type=std_logic lab=rf_out}
C {gnd.sym} 520 -250 0 0 {name=l5 lab=GND}
C {capa.sym} 740 -300 0 0 {name=Cmix m=1 value=100f}
C {lab_pin.sym} 740 -350 1 0 {name=p15 sig_type=std_logic lab=mix_out}
C {gnd.sym} 740 -250 0 0 {name=l6 lab=GND}
C {code_shown.sym} -700 200 0 0 {name=s1 only_toplevel=false value=".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/weilna.spice
.temp 27
.control
set num_threads=1
op
let i_vdd_ma = -1000 * i(vdd)
let i_vss_ma = 1000 * i(vss)
echo weilna_example: supply_current_ma $&i_vdd_ma
echo weilna_example: vss_current_ma $&i_vss_ma
sp lin 1 2.44g 2.44g
let s21_db = db(s_2_1)
let s11_db = db(s_1_1)
echo weilna_example: s21_db $&s21_db
echo weilna_example: s11_db $&s11_db
.endc"}
