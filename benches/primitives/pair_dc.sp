Common-centroid pairs: current balance of the two halves
.option rshunt=1e12

* supply and input common mode
Vdd vdd 0 {vdd}
Vcm cm 0 0.78
Vcmp cmp 0 0.4

* one row, 8 um a side, 1 uA/um from the tail as in the OTA's input pair
Xab dab1 dab2 cm cm sab 0 pair_abba
Vab1 vdd dab1 0
Vab2 vdd dab2 0
Iab sab 0 16u

* the same row with three licon columns on every source
Xs3 ds31 ds32 cm cm ss3 0 pair_abba_s3
Vs31 vdd ds31 0
Vs32 vdd ds32 0
Is3 ss3 0 16u

* two rows, 16 um a side
X2d d2d1 d2d2 cm cm s2d 0 pair_2d
V2d1 vdd d2d1 0
V2d2 vdd d2d2 0
I2d s2d 0 32u

* PMOS row, gates near the NMOS cascode sources that the An booster senses, drains on the ground
Xpp dpp1 dpp2 cmp cmp spp vdd ppair_abba
Vpp1 dpp1 0 0
Vpp2 dpp2 0 0
Ipp vdd spp 16u

.control
set num_threads=1
op
let pair_abba_imbalance = i(Vab1) / i(Vab2) - 1
let pair_abba_s3_imbalance = i(Vs31) / i(Vs32) - 1
let pair_2d_imbalance = i(V2d1) / i(V2d2) - 1
let ppair_abba_imbalance = i(Vpp1) / i(Vpp2) - 1
let pair_abba_tail_v = v(sab)
let pair_2d_tail_v = v(s2d)
let ppair_abba_tail_v = v(spp)
print pair_abba_imbalance pair_abba_s3_imbalance pair_2d_imbalance ppair_abba_imbalance
print pair_abba_tail_v pair_2d_tail_v ppair_abba_tail_v
.endc
.end
