li to met4 via stack: resistance from its li to its met4, as the difference of two branches
.option rshunt=1e12

* 0.1 mA into a and into ra, each branch returning to {vdd}/2: a to b crosses a segment, an li lead and the stack;
* ra to rb the same segment and lead into an li pad alone
Vcm cm 0 {vdd/2}
Ia cm a 100u
Ira cm ra 100u
Xstack a b ra rb 0 stack_li_m4
Vb b cm 0
Vrb rb cm 0

.control
set num_threads=1
op

* each branch's resistance, and the stack's as their difference
let branch_ohm = (v(a) - v(cm)) / 100e-6
let reference_ohm = (v(ra) - v(cm)) / 100e-6
let stack_li_m4_ohm = branch_ohm - reference_ohm
print stack_li_m4_ohm branch_ohm reference_ohm
.endc
.end
