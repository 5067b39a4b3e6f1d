MOS primitives: drain capacitance per finger in saturation
.option rshunt=1e12

* Each drain sits at {vdd}/2 with 1 V of AC on it, gate at {vdd}/2, source and body at their rail, so every
* device is in saturation as a cascode at the OTA's output is. The capacitance is the imaginary part of the
* drain current over omega at 100 MHz: junction, gate-drain and wiring capacitance together, per finger.

* supplies
Vdd vdd 0 {vdd}
Vbias bias 0 {vdd/2}

* NMOS cells
Vn4 nd4 0 dc {vdd/2} ac 1
Xn4 nd4 bias 0 0 nmos_f4
Vn8 nd8 0 dc {vdd/2} ac 1
Xn8 nd8 bias 0 0 nmos_l1_f8

* PMOS cells
Vp3 pd3 0 dc {vdd/2} ac 1
Xp3 pd3 bias vdd vdd pmos_f3
Vp8 pd8 0 dc {vdd/2} ac 1
Xp8 pd8 bias vdd vdd pmos_l05_f8

* a 10 fF capacitor measured the same way, the method's own check
Vc10 c10 0 dc {vdd/2} ac 1
C10 c10 0 10f

.control
set num_threads=1
ac lin 1 100meg 100meg
let omega = 2 * pi * 1e8

* a source's current flows into its plus node, so the drain draws -i
let nmos_f4_cd_ff = -imag(i(Vn4)) / omega * 1e15 / 4
let nmos_l1_f8_cd_ff = -imag(i(Vn8)) / omega * 1e15 / 8
let pmos_f3_cd_ff = -imag(i(Vp3)) / omega * 1e15 / 3
let pmos_l05_f8_cd_ff = -imag(i(Vp8)) / omega * 1e15 / 8
let check_10f_ff = -imag(i(Vc10)) / omega * 1e15
print nmos_f4_cd_ff nmos_l1_f8_cd_ff pmos_f3_cd_ff pmos_l05_f8_cd_ff check_10f_ff
.endc
.end
