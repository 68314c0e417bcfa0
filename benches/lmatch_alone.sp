* lmatch alone: the load that D sees at 2.44 GHz with RFOUT into 50 ohms
* Ld is left out, so D shows RP in parallel with Cm's series arm into the
* port; rd_ohm is the parallel resistance that Ld's tank works into, and
* cd_ff the parallel capacitance that it tunes out.

VDD vdd 0 {vdd}

* 1 A of AC current into D reads its impedance directly
IDRIVE 0 d dc 0 ac 1
RPORT rfout 0 50

XDUT d rfout vdd 0 lmatch

.control
set num_threads=1
ac lin 1 2.44g 2.44g

let found = 0
if length(v(d)) + length(v(rfout)) = 2
  let found = 1
end
if found = 0
  echo "Error: no AC solution at 2.44 GHz"
  quit 1
end

let yd = 1/v(d)
let rd_ohm = real(1/real(yd))
let cd_ff = real(1e15*imag(yd)/(2*pi*2.44e9))
let gain_db = real(db(v(rfout)/v(d)))
echo "rd_ohm = $&rd_ohm"
echo "cd_ff = $&cd_ff"
echo "gain_db = $&gain_db"
.endc

.end
