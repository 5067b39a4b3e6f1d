res_xhigh_po chain against kit devices of its drawn segment size
.option rshunt=1e12

* 0.1 V across each string, centred on mid-supply like R1 at its virtual ground
Vcm cm 0 {vdd/2}
Vdrive top cm 0.1

* drawn chain: six 0.69 x 0.6 um segments with their metal joins
Xchain top chain_end 0 res_xhigh_chain
Vchain chain_end cm 0

* the same six segments as kit devices
Xref1 top ref1 0 sky130_fd_pr__res_xhigh_po_0p69 l=0.6
Xref2 ref1 ref2 0 sky130_fd_pr__res_xhigh_po_0p69 l=0.6
Xref3 ref2 ref3 0 sky130_fd_pr__res_xhigh_po_0p69 l=0.6
Xref4 ref3 ref4 0 sky130_fd_pr__res_xhigh_po_0p69 l=0.6
Xref5 ref4 ref5 0 sky130_fd_pr__res_xhigh_po_0p69 l=0.6
Xref6 ref5 ref_end 0 sky130_fd_pr__res_xhigh_po_0p69 l=0.6
Vref ref_end cm 0

.control
set num_threads=1
op
let res_xhigh_chain_ratio = i(Vref) / i(Vchain)
let res_xhigh_chain_kohm = 0.1 / i(Vchain) / 1000
let res_xhigh_ref_kohm = 0.1 / i(Vref) / 1000
print res_xhigh_chain_ratio res_xhigh_chain_kohm res_xhigh_ref_kohm
.endc
.end
