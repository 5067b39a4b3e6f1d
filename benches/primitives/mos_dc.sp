MOS primitives against kit devices of their drawn size
.option rshunt=1e12

* supplies
Vdd vdd 0 {vdd}
Vbias bias 0 {vdd/2}

* drawn cells, each with a kit device of the same size beside it
Xn4 nd4 bias 0 0 nmos_f4
Vn4 vdd nd4 0
Xn4ref nr4 bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=4
Vn4ref vdd nr4 0

Xnr ndr bias 0 0 nmos_ring
Vnr vdd ndr 0
Xnrref nrr bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 m=2
Vnrref vdd nrr 0

Xns nds bias 0 0 nmos_stacks
Vns vdd nds 0
Xnsref nrs bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 m=2
Vnsref vdd nrs 0

Xp3 pd3 bias vdd vdd pmos_f3
Vp3 pd3 0 0
Xp3ref pr3 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.5 nf=1 m=3
Vp3ref pr3 0 0

Xn8 nd8 bias 0 0 nmos_l1_f8
Vn8 vdd nd8 0
Xn8ref nr8 bias 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=5 nf=1 m=8
Vn8ref vdd nr8 0

Xp8 pd8 bias vdd vdd pmos_l05_f8
Vp8 pd8 0 0
Xp8ref pr8 bias vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 m=8
Vp8ref pr8 0 0

.control
set num_threads=1
op
let nmos_f4_ratio = i(Vn4) / i(Vn4ref)
let nmos_ring_ratio = i(Vnr) / i(Vnrref)
let nmos_stacks_ratio = i(Vns) / i(Vnsref)
let pmos_f3_ratio = i(Vp3) / i(Vp3ref)
let nmos_l1_f8_ratio = i(Vn8) / i(Vn8ref)
let pmos_l05_f8_ratio = i(Vp8) / i(Vp8ref)
let nmos_f4_id = i(Vn4) * 1e6
let nmos_ring_id = i(Vnr) * 1e6
let nmos_stacks_id = i(Vns) * 1e6
let pmos_f3_id = i(Vp3) * 1e6
let nmos_l1_f8_id = i(Vn8) * 1e6
let pmos_l05_f8_id = i(Vp8) * 1e6
print nmos_f4_ratio nmos_ring_ratio nmos_stacks_ratio pmos_f3_ratio nmos_l1_f8_ratio pmos_l05_f8_ratio
print nmos_f4_id nmos_ring_id nmos_stacks_id pmos_f3_id nmos_l1_f8_id pmos_l05_f8_id
.endc
.end
