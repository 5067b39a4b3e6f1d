v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1
ad=0.28
as=0.98
pd=2.28
ps=2.98
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
L=0.35
W=2
nf=1
mult=4
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=lM1d sig_type=std_logic lab=da}
C {lab_pin.sym} -20 0 0 0 {name=lM1g sig_type=std_logic lab=ga}
C {lab_pin.sym} 20 30 0 0 {name=lM1s sig_type=std_logic lab=s}
C {lab_pin.sym} 20 0 0 0 {name=lM1b sig_type=std_logic lab=b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=M2
ad=0.28
as=0.98
pd=2.28
ps=2.98
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
L=0.35
W=2
nf=1
mult=4
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=lM2d sig_type=std_logic lab=db}
C {lab_pin.sym} 180 0 0 0 {name=lM2g sig_type=std_logic lab=gb}
C {lab_pin.sym} 220 30 0 0 {name=lM2s sig_type=std_logic lab=s}
C {lab_pin.sym} 220 0 0 0 {name=lM2b sig_type=std_logic lab=b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M3
ad=1.475
as=1.475
pd=4.475
ps=4.475
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"
L=0.35
W=2
nf=1
mult=2
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=lM3d sig_type=std_logic lab=s}
C {lab_pin.sym} 380 0 0 0 {name=lM3g sig_type=std_logic lab=b}
C {lab_pin.sym} 420 30 0 0 {name=lM3s sig_type=std_logic lab=s}
C {lab_pin.sym} 420 0 0 0 {name=lM3b sig_type=std_logic lab=b}
C {iopin.sym} 80 -200 0 0 {name=p1 lab=da}
C {iopin.sym} 160 -200 0 0 {name=p2 lab=db}
C {iopin.sym} 240 -200 0 0 {name=p3 lab=ga}
C {iopin.sym} 320 -200 0 0 {name=p4 lab=gb}
C {iopin.sym} 400 -200 0 0 {name=p5 lab=s}
C {iopin.sym} 480 -200 0 0 {name=p6 lab=b}
T {ad, as, pd and ps are written by python -m veralo.junctions from the drawn layout} -160 -160 0 0 0.2 0.2 {}
