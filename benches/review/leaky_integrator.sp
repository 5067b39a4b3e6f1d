Finite-gain integrator against the ideal k/(s Ts) at 2.5 MHz
* run from the project root: ngspice -b benches/review/leaky_integrator.sp

* H(s) = 1/(s Ts + 1/A): a unit current into Ts farads in parallel with A ohms
.param gain=10
Gin 0 out in 0 1
Vin in 0 dc 0 ac 1
Cint out 0 8n
Rleak out 0 {gain}

.control
set num_threads=1
foreach a 10 17 32 91
  alterparam gain=$a
  reset
  ac lin 1 2.5meg 2.5meg
  let phase_error_deg = cph(v(out))*180/pi + 90
  let gain_error_db = db(v(out)) - db(1/(2*pi*2.5e6*8e-9))
  echo "in-circuit gain $a"
  print phase_error_deg gain_error_db
end
.endc
.end
