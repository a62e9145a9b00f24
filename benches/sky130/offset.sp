Strong-arm input offset by bisection

* Drive the supplies
VDD VDD 0 {vdd}
VSS VSS 0 0

* Clock at 10 MHz
VCLK CLK 0 PULSE(0 {vdd} 10n 100p 100p 49.9n 100n)

* Hold the inputs near 0.900 V
VINP INP 0 0.9
VINN INN 0 0.9

* Load both outputs equally
Xdut CLK INP INN OUTP OUTN VDD VSS strongarm
CLOADP OUTP 0 5f
CLOADN OUTN 0 5f

.control
* Set the search range
* The input difference d = v(INP) - v(INN) spans 100 mV, and 13 halvings
* leave an interval of 12 uV.
let common = 0.9
let low = -0.05
let high = 0.05
let steps = 13

* Tighten the step control
* The decision is made within 200 ps of the clock edge, and the default
* truncation tolerance lets the input-referred error reach a few mV.
option reltol=1e-5 trtol=1

* Try both ends, then bisect
let step = 0
while step < steps + 2
  if step = 0
    let difference = low
  else
    if step = 1
      let difference = high
    else
      let difference = (low + high) / 2
    end
  end

  * Run one decision
  alter vinp dc = common + difference / 2
  alter vinn dc = common - difference / 2
  tran 10p 30n 0 1n

  * Read outputs after 20 ns
  let last = length(time) - 1
  let swing = v(outp)[last] - v(outn)[last]
  let threshold = v(vdd)[last] / 2
  let decision = 0
  if swing > threshold
    let decision = 1
  end
  if swing < -threshold
    let decision = -1
  end
  set decision = "$&decision"

  * Drop the transient plot
  * The search vectors then live in const and survive the next run.
  setplot const
  destroy all
  let decision = $decision

  * Stop on an undecided end
  * Printing no figure and exiting non-zero keeps a bound from passing as an offset.
  if decision = 0
    if step < 2
      echo "offset search: no decision at d = $&difference V"
      quit 1
    end
  end

  * End the search on an undecided middle
  * A latch still balanced 20 ns after the edge sits very close to its trip
  * point, so that difference is taken as the trip point.
  if decision = 0
    let low = difference
    let high = difference
    let step = steps + 2
  end
  if step = 0
    if decision = 1
      echo "offset search: OUTP rises at the low end, d = $&low V"
      quit 1
    end
  end
  if step = 1
    if decision = -1
      echo "offset search: OUTN rises at the high end, d = $&high V"
      quit 1
    end
  end

  * Narrow the interval
  if step > 1
    if decision = 1
      let high = difference
    end
    if decision = -1
      let low = difference
    end
  end
  let step = step + 1
end

* Print the trip point
* offset_mv is the middle of the last interval, positive when INP must be higher.
let offset_mv = 1000 * (low + high) / 2
echo "offset_mv = $&offset_mv"
.endc

.end
