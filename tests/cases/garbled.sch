v {xschem version=3.4.5 file_version=1.2}
G {}
K {
C {sky130_fd_pr/nfet_01v8_lvt.sym 0 0 0 0 {name=M1
N 20 -60 20
