* tia_loop: loop gain of the read-out by Tian's probe between OUT and FB

Vdd VDD 0 {vdd}
Vss VSS 0 0

* A net with no DC path, such as Cc's top plate when a layout fault leaves it off its via,
* makes the operating point singular, and ngspice's fallbacks then settle it differently from
* one extraction to the next. 1 TOhm from every node to ground defines it and moves the
* design's own margin by less than 0.01 degree.
.option rshunt=1e12

.include qpc_source.inc

xdut IN OUT FB VREF VDD VSS tia

* loop probe
Vprobe FB OUT dc 0 ac 1
Iprobe VSS FB dc 0 ac 0

.control
* far node
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v

* voltage injection
* Every crossover lies between 1 and 100 MHz and the phase at 10 kHz is still inside +-180
* degrees, so 10 kHz to 1 GHz gives the same margins to the digit as 1 kHz to 10 GHz, in
* about 10 % less time a deck.
ac dec 100 10k 1g
set voltage_run = $curplot
let vo = v(OUT)
let vf = v(FB)

* current injection into FB
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 100 10k 1g
let ip = i(vprobe)

* Tian's loop gain, (Tv Ti - 1) / (Tv + Ti + 2) with Tv = -vo/vf and Ti = ip/(1 - ip),
* multiplied out so that an output of no impedance (ip = 1) does not divide by zero.
* It is positive at low frequency, and its phase is unwrapped from 10 kHz up, so a loop
* that passes -180 degrees before crossover reads a negative margin.
let vo = {$voltage_run}.vo
let vf = {$voltage_run}.vf
let loop_gain = (ip * (vf - vo) - vf) / ((2 - ip) * vf - (1 - ip) * vo)
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac fc_hz when loop_mag=1 fall=1
meas ac loop_phase_deg find loop_phase at=$&fc_hz
let pm_deg = 180 + loop_phase_deg
print pm_deg
.endc

.end
