v {xschem version=3.4.5 file_version=1.2
* instance of a symbol that no library holds, to check that netlisting fails
}
G {}
K {}
V {}
S {}
E {}
C {schematic_nosuch.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 0 0 0 {name=l_1 lab=A}
C {ipin.sym} -300 0 0 0 {name=p_1 lab=A}
