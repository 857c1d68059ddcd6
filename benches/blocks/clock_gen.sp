clock_gen: non-overlap, early-to-late delay and edges into the filter's phase loads

.include $ROOT/benches/phase_load.sp

* supplies, references and clock
Vdd vdd 0 {vdd}
Vss vss 0 0
Xvcm vcmo vcmi vdd vss vcm_ref
Vclk clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
Rclk clk_src clk 50

* generator with every switch of the filter on its lines
Xdut clk p1 p1b p1e p2 p2b p2e vdd vss clock_gen
Xload p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss phase_load
Xload_lq p1 p1b p1e p2 p2b p2e vcmo vcmi vdd vss phase_load_lq

* routed phase lines
* The switches and the top-level wire loads come to about 50 fF a line in the schematic. The lines will run
* the length of the macro, so each gets 0.65 pF more, the 0.7 pF the edges are specified into.
Cw_p1 p1 vss 0.65p
Cw_p1b p1b vss 0.65p
Cw_p1e p1e vss 0.65p
Cw_p2 p2 vss 0.65p
Cw_p2b p2b vss 0.65p
Cw_p2e p2e vss 0.65p

.control
set num_threads=1
save v(p1) v(p1b) v(p1e) v(p2) v(p2b) v(p2e) v(vdd)
tran 20p 460n 0 20p

* crossings in the fourth period, phase 1 from 300 ns and phase 2 from 350 ns
let v_supply = v(vdd)[0]
let half = v_supply/2
let low = 0.1*v_supply
let high = 0.9*v_supply
meas tran p1e_on when v(p1e)=$&half rise=1 td=290n
meas tran p1e_off when v(p1e)=$&half fall=1 td=340n
meas tran p1_off when v(p1)=$&half fall=1 td=340n
meas tran p1b_off when v(p1b)=$&half rise=1 td=340n
meas tran p2e_on when v(p2e)=$&half rise=1 td=340n
meas tran p2e_off when v(p2e)=$&half fall=1 td=390n
meas tran p2_off when v(p2)=$&half fall=1 td=390n
meas tran p2b_off when v(p2b)=$&half rise=1 td=390n
meas tran p1e_next when v(p1e)=$&half rise=1 td=390n

* non-overlap: a phase's late lines open before the other phase's early line closes
let p1_open = (p1_off + p1b_off + abs(p1_off - p1b_off))/2
let p2_open = (p2_off + p2b_off + abs(p2_off - p2b_off))/2
let gap1 = p2e_on - p1_open
let gap2 = p1e_next - p2_open
let nonoverlap_ns = 1e9*(gap1 + gap2 - abs(gap1 - gap2))/2
print nonoverlap_ns

* early-to-late: the early line opens first
let lag1 = (p1_off + p1b_off - abs(p1_off - p1b_off))/2 - p1e_off
let lag2 = (p2_off + p2b_off - abs(p2_off - p2b_off))/2 - p2e_off
let early_to_late_ns = 1e9*(lag1 + lag2 - abs(lag1 - lag2))/2
print early_to_late_ns
let skew1 = abs(p1_off - p1b_off)
let skew2 = abs(p2_off - p2b_off)
let skew_ns = 1e9*(skew1 + skew2 + abs(skew1 - skew2))/2
echo "largest skew of a line and its complement: $&skew_ns ns"

* 10 to 90% edges of every line, the slowest printed
let edge_ns = 0
foreach line p1 p2 p1e p2e
  meas tran start_up when v({$line})=$&low rise=1 td=290n
  meas tran end_up when v({$line})=$&high rise=1 td=290n
  meas tran start_down when v({$line})=$&high fall=1 td=290n
  meas tran end_down when v({$line})=$&low fall=1 td=290n
  let up = 1e9*(end_up - start_up)
  let down = 1e9*(end_down - start_down)
  echo "$line rises in $&up ns, falls in $&down ns"
  let slower = (up + down + abs(up - down))/2
  let edge_ns = (edge_ns + slower + abs(edge_ns - slower))/2
end
foreach line p1b p2b
  meas tran start_down when v({$line})=$&high fall=1 td=290n
  meas tran end_down when v({$line})=$&low fall=1 td=290n
  meas tran start_up when v({$line})=$&low rise=1 td=290n
  meas tran end_up when v({$line})=$&high rise=1 td=290n
  let up = 1e9*(end_up - start_up)
  let down = 1e9*(end_down - start_down)
  echo "$line rises in $&up ns, falls in $&down ns"
  let slower = (up + down + abs(up - down))/2
  let edge_ns = (edge_ns + slower + abs(edge_ns - slower))/2
end
print edge_ns
.endc
.end
