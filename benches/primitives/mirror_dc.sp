Current mirrors: output current against the drawn multiple of the reference
.option rshunt=1e12

Vdd vdd 0 {vdd}

* NMOS cascode mirror 1:2, 20 uA in, cascode bias 0.2 V above the diode, output held at the input's voltage
Xn nin nout nvb 0 nmirror
In vdd nin 20u
Bnvb nvb 0 V = v(nin) + 0.2
Eno nx 0 nin 0 1
Vno nx nout 0

* PMOS cascode mirror 1:2, the same from the supply
Xp pin pout pvb vdd pmirror
Ip pin 0 20u
Bpvb pvb 0 V = v(pin) - 0.2
Epo px 0 pin 0 1
Vpo pout px 0

* PMOS cascode mirror 1:2 with six mirror and two cascode fingers a unit
Xm6 min mout mvb vdd pmirror_m6c2
Im6 min 0 20u
Bmvb mvb 0 V = v(min) - 0.2
Emo mx 0 min 0 1
Vmo mout mx 0

* NMOS mirror 1:4 without cascode, 10 uA in
Xpl lin lout 0 nmirror_plain
Ipl vdd lin 10u
Elo lx 0 lin 0 1
Vlo lx lout 0

.control
set num_threads=1
op
let nmirror_ratio = i(Vno) / 20u
let pmirror_ratio = i(Vpo) / 20u
let pmirror_m6c2_ratio = i(Vmo) / 20u
let nmirror_plain_ratio = i(Vlo) / 10u
let nmirror_in_v = v(nin)
let pmirror_in_v = v(pin)
let pmirror_m6c2_in_v = v(min)
let nmirror_plain_in_v = v(lin)
print nmirror_ratio pmirror_ratio pmirror_m6c2_ratio nmirror_plain_ratio
print nmirror_in_v pmirror_in_v pmirror_m6c2_in_v nmirror_plain_in_v
.endc
.end
