ennaf phase generator from a supply ramp

* supply, ramped from zero
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 1
vground vss 0 0

* 100 MHz clock
vclock clock_source 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclock clock_source clk 50

xdut clk phi1e phi1e_b phi1 phi2 phi2_b phi3 phi3_b phi4 phi4_b sample vdd vss ennaf_phases

* loads: precharge gates, dac logic and strobe, bootstrap circuits, calibration logic
xload1e_b phi1e_b vss cap_cmim w=9.95u l=9.95u
xload1e phi1e vss cap_cmim w=3.6u l=3.6u
xload1 phi1 vss cap_cmim w=9.95u l=9.95u
xload2 phi2 vss cap_cmim w=6.27u l=6.27u
xload2_b phi2_b vss cap_cmim w=6.27u l=6.27u
xload3 phi3 vss cap_cmim w=6.27u l=6.27u
xload3_b phi3_b vss cap_cmim w=6.27u l=6.27u
xload4 phi4 vss cap_cmim w=6.27u l=6.27u
xload4_b phi4_b vss cap_cmim w=6.27u l=6.27u
xload_sample sample vss cap_cmim w=4.42u l=4.42u

.option method=gear reltol=1e-4

.control
set num_threads=1
save phi1e phi1e_b phi1 phi2 phi2_b phi3 phi3_b phi4 phi4_b sample vdd vsupply#branch
tran 20p 520n

* thresholds from the settled supply
meas tran supply_level find v(vdd) at=400n
let half = supply_level/2
let low = supply_level*0.1
let high = supply_level*0.9

* one sample from the first precharge after the ramp
* A phase 1 may still be on at 400 ns, so every edge of phase 1 is taken from 1 ns before
* the first phi1e rise after it.
meas tran start1 when v(phi1e)=$&half rise=1 td=400n
let from1 = start1 - 1e-9
meas tran start1_b when v(phi1e_b)=$&half fall=1 td=$&from1
meas tran rise1 when v(phi1)=$&half rise=1 td=$&from1
meas tran end1e when v(phi1e)=$&half fall=1 td=$&from1
meas tran end1e_b when v(phi1e_b)=$&half rise=1 td=$&from1
meas tran end1 when v(phi1)=$&half fall=1 td=$&from1
meas tran rise2 when v(phi2)=$&half rise=1 td=$&start1
meas tran rise2_b when v(phi2_b)=$&half fall=1 td=$&start1
meas tran fall2 when v(phi2)=$&half fall=1 td=$&start1
meas tran fall2_b when v(phi2_b)=$&half rise=1 td=$&start1
meas tran rise3 when v(phi3)=$&half rise=1 td=$&start1
meas tran rise3_b when v(phi3_b)=$&half fall=1 td=$&start1
meas tran fall3 when v(phi3)=$&half fall=1 td=$&start1
meas tran fall3_b when v(phi3_b)=$&half rise=1 td=$&start1
meas tran rise4 when v(phi4)=$&half rise=1 td=$&start1
meas tran rise4_b when v(phi4_b)=$&half fall=1 td=$&start1
meas tran fall4 when v(phi4)=$&half fall=1 td=$&start1
meas tran fall4_b when v(phi4_b)=$&half rise=1 td=$&start1
meas tran next1 when v(phi1e)=$&half rise=2 td=400n
meas tran next1_b when v(phi1e_b)=$&half fall=2 td=$&from1
meas tran sample_rise when v(sample)=$&half rise=1 td=$&start1
meas tran sample_next when v(sample)=$&half rise=2 td=$&start1

* phase windows: a phase starts at its first output edge and ends at its last
let finish1 = max(max(end1e, end1e_b), end1)
let begin2 = min(rise2, rise2_b)
let finish2 = max(fall2, fall2_b)
let begin3 = min(rise3, rise3_b)
let finish3 = max(fall3, fall3_b)
let begin4 = min(rise4, rise4_b)
let finish4 = max(fall4, fall4_b)
let begin_next = min(next1, next1_b)

* gaps
let gap12 = begin2 - finish1
let gap23 = begin3 - finish2
let gap34 = begin4 - finish3
let gap41 = begin_next - finish4
let gap_min_ns = min(min(gap12, gap23), min(gap34, gap41))*1e9
let lead_rise_ns = (rise1 - max(start1, start1_b))*1e9
let lead_fall_ns = (end1 - max(end1e, end1e_b))*1e9

* on time of the select phases, both polarities on
let on2 = min(fall2, fall2_b) - max(rise2, rise2_b)
let on3 = min(fall3, fall3_b) - max(rise3, rise3_b)
let on4 = min(fall4, fall4_b) - max(rise4, rise4_b)
let phase_min_ns = min(min(on2, on3), on4)*1e9
let phase1_on_ns = (end1 - rise1)*1e9

* sample clock
let sample_period_ns = (sample_next - sample_rise)*1e9
let sample_lead_ns = (begin3 - sample_rise)*1e9

* order 1, 2, 3, 4 with sample between the end of phase 2 and the start of phase 3
let order_errors = 0
if begin2 <= finish1
  let order_errors = order_errors + 1
end
if begin3 <= finish2
  let order_errors = order_errors + 1
end
if begin4 <= finish3
  let order_errors = order_errors + 1
end
if begin_next <= finish4
  let order_errors = order_errors + 1
end
if sample_rise <= begin2
  let order_errors = order_errors + 1
end
if sample_rise >= begin3
  let order_errors = order_errors + 1
end
if sample_period_ns < 39.9
  let order_errors = order_errors + 1
end
if sample_period_ns > 40.1
  let order_errors = order_errors + 1
end

* 10-90 % edges at the loads
meas tran edge1e_b_fall trig v(phi1e_b) val=$&high fall=1 td=400n targ v(phi1e_b) val=$&low fall=1 td=400n
meas tran edge1e_b_rise trig v(phi1e_b) val=$&low rise=1 td=400n targ v(phi1e_b) val=$&high rise=1 td=400n
meas tran edge1_rise trig v(phi1) val=$&low rise=1 td=400n targ v(phi1) val=$&high rise=1 td=400n
meas tran edge1_fall trig v(phi1) val=$&high fall=1 td=400n targ v(phi1) val=$&low fall=1 td=400n
meas tran edge2_rise trig v(phi2) val=$&low rise=1 td=400n targ v(phi2) val=$&high rise=1 td=400n
meas tran edge2_fall trig v(phi2) val=$&high fall=1 td=400n targ v(phi2) val=$&low fall=1 td=400n
meas tran edge2_b_rise trig v(phi2_b) val=$&low rise=1 td=400n targ v(phi2_b) val=$&high rise=1 td=400n
meas tran edge2_b_fall trig v(phi2_b) val=$&high fall=1 td=400n targ v(phi2_b) val=$&low fall=1 td=400n
meas tran edge_sample trig v(sample) val=$&low rise=1 td=400n targ v(sample) val=$&high rise=1 td=400n
let edge_max_ns = max(max(max(edge1e_b_fall, edge1e_b_rise), max(edge1_rise, edge1_fall)), max(max(edge2_rise, edge2_fall), max(max(edge2_b_rise, edge2_b_fall), edge_sample)))*1e9
let edge_min_ns = min(min(min(edge1e_b_fall, edge1e_b_rise), min(edge1_rise, edge1_fall)), min(min(edge2_rise, edge2_fall), min(min(edge2_b_rise, edge2_b_fall), edge_sample)))*1e9

* supply power over one sample
meas tran supply_current avg i(vsupply) from=$&start1 to=$&next1
let power_uw = -supply_current*supply_level*1e6

print gap_min_ns lead_rise_ns lead_fall_ns phase_min_ns phase1_on_ns
print sample_period_ns sample_lead_ns order_errors edge_min_ns edge_max_ns power_uw
let gap12_ns = gap12*1e9
let gap23_ns = gap23*1e9
let gap34_ns = gap34*1e9
let gap41_ns = gap41*1e9
print gap12_ns gap23_ns gap34_ns gap41_ns
.endc

.end
