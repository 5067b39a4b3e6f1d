Split PMOS load: balance of the two drains and the CMFB part's share of each
.option rshunt=1e12

* supply, one gate bias for both parts, drains 0.5 V below the supply
Vdd vdd 0 {vdd}
Vg g 0 {vdd - 0.55}

* both parts on one bias; the ac source moves the fixed part's gate in one copy and the CMFB part's in the other
Vfix gf g dc 0 ac 1
Vcmfb gc g dc 0 ac 1
Xfix yp yn gf g vdd pload_split
Xcm cp cn g gc vdd pload_split
Vyp yp 0 {vdd - 0.5}
Vyn yn 0 {vdd - 0.5}
Vcp cp 0 {vdd - 0.5}
Vcn cn 0 {vdd - 0.5}

.control
set num_threads=1
op
let imbalance = i(Vyp) / i(Vyn) - 1
let current_ua = 1e6 * i(Vyp)
print imbalance current_ua

* share of each drain's transconductance that the CMFB gate drives, at the one operating point of both copies
ac lin 1 1k 1k
let cmfb_share_p = mag(i(Vcp)) / (mag(i(Vcp)) + mag(i(Vyp)))
let cmfb_share_n = mag(i(Vcn)) / (mag(i(Vcn)) + mag(i(Vyn)))
print cmfb_share_p cmfb_share_n
.endc
.end
