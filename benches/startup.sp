Squarer start-up

.include $ROOT/benches/generator.spice
.include $ROOT/spice/wire_loads.spice

* supply ramp and static pins, code 4 with firing off
vdd vdd 0 pwl(0 0 100n {vdd})
vfire fire_n vdd 0
vtrim2 trim2 vdd 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* clock source, running from the start of the ramp
vclk source 0 sin(0 0.3 100meg)
rsource source clk_in 50

* antenna port
rload out 0 50
cpad out 0 250f

xtop vdd 0 clk_in out fire_n trim2 trim1 trim0 generator

* ready_ns is the first rising edge of sq after which every period has a high level
* within 10% of the final rail, a low level within 10% of ground and a length within
* 2% of 10 ns, up to the end of the run. A run that is not steady over its last five
* periods reports the stop time.
.control
save v(xtop.sq) v(vdd)
tran 10p 1050n

* levels from the final rail
let rail = v(vdd)[length(v(vdd)) - 1]
let half = rail/2
let high_min = 0.9*rail
let low_max = 0.1*rail

* find the first and the last rising edge
meas tran last_edge when v(xtop.sq)=$&half rise=last
meas tran edge_a when v(xtop.sq)=$&half rise=1 > /dev/null

* check each period, edge to edge
let ready = edge_a
let good_periods = 0
let edge_number = 1
repeat 300
  if edge_a >= last_edge
    break
  end
  let edge_number = edge_number + 1
  meas tran edge_b when v(xtop.sq)=$&half rise=$&edge_number > /dev/null
  meas tran level_high max v(xtop.sq) from=$&edge_a to=$&edge_b > /dev/null
  meas tran level_low min v(xtop.sq) from=$&edge_a to=$&edge_b > /dev/null
  let period = edge_b - edge_a
  if level_high >= high_min & level_low <= low_max & abs(period - 10n) <= 0.2n
    let good_periods = good_periods + 1
  else
    let good_periods = 0
    let ready = edge_b
  end
  let edge_a = edge_b
end

* report from the start of the ramp
if good_periods < 5
  let ready = 1050n
end
let ready_ns = ready*1e9
echo "steady_periods = $&good_periods"
echo "ready_ns = $&ready_ns"
.endc

.end
