v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
ad=0.28
as=0.28
pd=2.28
ps=2.28
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
L=1
W=2
nf=1
mult=2
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=lM1d sig_type=std_logic lab=in}
C {lab_pin.sym} -20 0 0 0 {name=lM1g sig_type=std_logic lab=in}
C {lab_pin.sym} 20 30 0 0 {name=lM1s sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=lM1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2
ad=0.28
as=0.28
pd=2.28
ps=2.28
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
L=1
W=2
nf=1
mult=8
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=lM2d sig_type=std_logic lab=out}
C {lab_pin.sym} 180 0 0 0 {name=lM2g sig_type=std_logic lab=in}
C {lab_pin.sym} 220 30 0 0 {name=lM2s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=lM2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3
ad=0.425
as=0.425
pd=3.425
ps=3.425
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
L=1
W=2
nf=1
mult=2
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=lM3d sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=lM3g sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 30 0 0 {name=lM3s sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=lM3b sig_type=std_logic lab=vss}
C {iopin.sym} 80 -200 0 0 {name=p1 lab=in}
C {iopin.sym} 160 -200 0 0 {name=p2 lab=out}
C {iopin.sym} 240 -200 0 0 {name=p3 lab=vss}
T {ad, as, pd and ps are written by python -m veralo.junctions from the drawn layout} -160 -160 0 0 0.2 0.2 {}
