.. Written by python -m veralo.contact_study (make contact-study); edit that, not this file.

Run: make contact-study, 2026-12-19, signoff run on each build/contact_study/contact_*.toml.

===========  =========================  ========  ========  ========  ==========  ==========  ==========  ==========
cell         contacts                   ratio tt  ratio ss  ratio ff  Cd tt (fF)  Cd ss (fF)  Cd ff (fF)  area (um2)
===========  =========================  ========  ========  ========  ==========  ==========  ==========  ==========
nmos_f4      1 source, 1 drain          0.9843    0.9922    0.9712    0.756       0.786       0.736       10.97
nmos_f4      2 source, 1 drain          0.9900    0.9951    0.9815    0.772       0.800       0.757       14.14
nmos_f4      3 source, 1 drain          0.9914    0.9958    0.9842    0.787       0.813       0.775       17.32
nmos_f4      3 source, 2 drain          0.9915    0.9958    0.9843    1.030       1.090       0.988       19.44
nmos_f4      3 source, 3 drain          0.9915    0.9959    0.9844    1.272       1.366       1.198       21.55
nmos_f4      3 source, 3 drain, merged  0.9875    0.9939    0.9770    1.256       1.349       1.183       21.25
pmos_f3      1 source, 1 drain          0.9673    0.9755    0.9536    0.883       0.939       0.833       11.45
pmos_f3      2 source, 1 drain          0.9817    0.9864    0.9738    0.900       0.955       0.850       13.93
pmos_f3      3 source, 1 drain          0.9861    0.9897    0.9800    0.915       0.970       0.866       16.41
pmos_f3      3 source, 2 drain          0.9870    0.9903    0.9812    1.235       1.326       1.154       18.89
pmos_f3      3 source, 3 drain          0.9872    0.9905    0.9816    1.551       1.677       1.437       21.38
pmos_f3      3 source, 3 drain, merged  0.9830    0.9874    0.9757    1.534       1.659       1.421       21.09
nmos_l1_f8   1 source, 1 drain          0.9823    0.9892    0.9709    4.210       4.020       4.730       78.22
nmos_l1_f8   2 source, 1 drain          0.9903    0.9941    0.9838    4.393       4.132       5.044       90.29
nmos_l1_f8   3 source, 1 drain          0.9902    0.9941    0.9837    4.566       4.241       5.330       102.36
nmos_l1_f8   3 source, 2 drain          0.9901    0.9940    0.9836    5.572       5.377       6.251       112.01
nmos_l1_f8   3 source, 3 drain          0.9900    0.9939    0.9833    6.571       6.504       7.167       121.66
nmos_l1_f8   3 source, 3 drain, merged  0.9917    0.9950    0.9862    6.507       6.434       7.106       120.42
pmos_l05_f8  1 source, 1 drain          0.9820    0.9860    0.9735    1.790       1.896       1.710       45.37
pmos_l05_f8  2 source, 1 drain          0.9897    0.9920    0.9847    1.817       1.921       1.743       55.84
pmos_l05_f8  3 source, 1 drain          0.9908    0.9929    0.9864    1.848       1.948       1.781       66.31
pmos_l05_f8  3 source, 2 drain          0.9910    0.9931    0.9867    2.371       2.536       2.251       74.69
pmos_l05_f8  3 source, 3 drain          0.9910    0.9930    0.9867    2.899       3.127       2.726       83.07
pmos_l05_f8  3 source, 3 drain, merged  0.9900    0.9922    0.9852    2.886       3.111       2.716       82.00
===========  =========================  ========  ========  ========  ==========  ==========  ==========  ==========
