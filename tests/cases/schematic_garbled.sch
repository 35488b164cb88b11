v {xschem version=3.4.5 file_version=1.2
* cut off in the middle of an instance, to check that netlisting fails
}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym 0 0 0 0 {name=M1 W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
C {lab_pin.sym} 20 -30
