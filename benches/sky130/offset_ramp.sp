Strong-arm input offset by a slow input ramp

* Set the ramp
* The input difference d = v(INP) - v(INN) rises by ramp_step at each clock
* edge, from ramp_centre - ramp_half at the first edge to ramp_centre + ramp_half.
.param ramp_centre=0 ramp_half=40m ramp_step=50u
.param period=100n first_edge=10n
.param cycles={floor(2 * ramp_half / ramp_step + 0.5)}
.param ramp_time={first_edge + cycles * period}

* Pass the ramp to the control block
.csparam ramp_centre={ramp_centre}
.csparam ramp_half={ramp_half}
.csparam ramp_step={ramp_step}
.csparam period={period}
.csparam first_edge={first_edge}
.csparam cycles={cycles}

* Drive the supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* Clock at 10 MHz
VCLK CLK 0 PULSE(0 {vdd} {first_edge} 100p 100p 49.9n {period})

* Ramp the inputs about 0.900 V
VINP INP 0 PWL(0 {0.9 + (ramp_centre - ramp_half - ramp_step * first_edge / period) / 2}
+ {ramp_time} {0.9 + (ramp_centre + ramp_half) / 2})
VINN INN 0 PWL(0 {0.9 - (ramp_centre - ramp_half - ramp_step * first_edge / period) / 2}
+ {ramp_time} {0.9 - (ramp_centre + ramp_half) / 2})

* Load both outputs equally
Xdut CLK INP INN OUTP OUTN VDD VSS strongarm
CLOADP OUTP 0 5f
CLOADN OUTN 0 5f

.control
* Tighten the step control
* The decision is made within 200 ps of the clock edge, and the default
* truncation tolerance lets the input-referred error reach a few mV.
option reltol=1e-5 trtol=1

* Run every cycle of the ramp
let stop = first_edge + cycles * period + 20n
tran 10p $&stop 0 1n
let threshold = v(vdd)[0] / 2
let range_low = ramp_centre - ramp_half
let range_high = ramp_centre + ramp_half

* Check the first decision
let first_read = first_edge + 20n
let first_outn = 0
meas tran first_outn find v(outn) at=$&first_read
if first_outn < threshold
  echo "offset ramp: OUTN does not rise at the start, d = $&range_low V"
  quit 1
end

* Find the first OUTP cycle
* A failed measure leaves the preset value, so a missing rise stops the run.
let first_rise = -1
meas tran first_rise when v(outp)=$&threshold rise=1
if first_rise < 0
  echo "offset ramp: OUTP never rises up to d = $&range_high V"
  quit 1
end

* Print the trip point
* offset_ramp_mv lies between the last OUTN edge and the first OUTP edge.
let cycle = floor((first_rise - first_edge) / period)
let trip = range_low + ramp_step * (cycle - 0.5)
let offset_ramp_mv = 1000 * trip
echo "offset_ramp_mv = $&offset_ramp_mv"
.endc

.end
