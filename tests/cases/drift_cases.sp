* drift cases: offsets over temperature printed as ngspice tables

* ngspice -b exits non-zero without an analysis, so a trivial circuit gets an operating point.
V1 a 0 1
R1 a 0 1k

.control
set num_threads=1
op

* TEMPERATURES, RISING AND FALLING
let temperatures = vector(8)*165/7 - 40
let temperatures_falling = 85 - temperatures
let kelvin = temperatures + 273.15
let kelvin_falling = temperatures_falling + 273.15

* OFFSETS IN VOLTS
* 1.2613 mV at 300 K is the offset of a 5% saturation-current mismatch, the case of "What
* matching does about temperature", section "The residue is proportional to itself".
let ptat = 1.2613e-3*kelvin/300
let ptat_flipped = -1.2613e-3*kelvin/300
let constant = 0.8e-3 + 0*kelvin
let constant_tilted = 1.0e-3 + 0.3e-6*(kelvin - 300)
let ptat_offset = 1.2613e-3*kelvin/300 + 0.05e-3
let mixed = 0.8e-3 + 1.0e-6*(kelvin - 300)
let mixed_falling = 0.8e-3 + 1.0e-6*(kelvin_falling - 300)
let ptat_falling = 1.2613e-3*kelvin_falling/300

print temperatures ptat ptat_flipped constant
print temperatures constant_tilted ptat_offset mixed
print temperatures_falling ptat_falling mixed_falling
.endc
.end
