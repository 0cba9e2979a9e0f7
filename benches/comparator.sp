ennaf comparator resolution, decisions, kickback and offset

* supply, with the comparator on its own meter
vsupply supply 0 {vdd}
rsupply supply vdd 1
vground vss 0 0
vmeter vdd vdd_comparator 0

* inp: +-100 mV and +-1 mV against vmid in six samples
vinp pattern_source 0 pwl(0 {vmid-0.1} 45n {vmid-0.1} 45.1n {vmid+0.1} 85n {vmid+0.1} 85.1n {vmid+0.001}
+ 125n {vmid+0.001} 125.1n {vmid-0.001} 165n {vmid-0.001} 165.1n {vmid+0.1} 205n {vmid+0.1} 205.1n {vmid-0.1}
+ 245n {vmid-0.1})
* raised by the offset search, which strobes once from rest at each level
vsearch input_source pattern_source 0
rinp input_source driven 50
* inp is held as in circuit: ci3 with the mixer input, about 8.9 pF, which no switch drives while
* the comparator strobes. The switch opens 3 ns ahead of each phase 1 and closes 5 ns after it.
sfloat driven input float_control 0 float_switch
.model float_switch sw(vt=0.5 vh=0.1 ron=1 roff=1e15)
vfloat float_control 0 pulse(1 0 17n 10p 10p 18n 40n)
xhold input vss cap_cmim w=77u l=77u
* zero-volt meter for the charge drawn from the held node
vkick input inp 0

* inn at vmid through its 50 ohm source, as in circuit
vmid mid_source 0 {vmid}
rinn mid_source inn 50

* phase 1 every 40 ns from 20 ns, 9.5 ns wide
vphase phase_source 0 pulse(0 {vdd} 20n 100p 100p 9.5n 40n)
xphase phi1 phase_source vdd vss sg13g2_buf_1

* compare low from the start of phase 3 in the first sample to the start of phase 3 in the second
vcompare compare_source 0 pwl(0 {vdd} 40n {vdd} 40.1n 0 80n 0 80.1n {vdd})
xcompare compare compare_source vdd vss sg13g2_buf_1

xdut inp inn phi1 compare decision vdd_comparator vss ennaf_comparator

* calibration logic input
xload decision_load decision vdd vss sg13g2_buf_1

.option method=gear reltol=1e-4

.control
set num_threads=1
save phi1 decision inp input input_source mid_source vdd xdut.out_a xdut.out_b vkick#branch vmeter#branch
* The block runs of the model set offset_only in a control section ahead of this one, and take
* the offset alone.
if $?offset_only
  let half = @vsupply[dc]/2
else
  tran 20p 233n

  meas tran supply_level find v(vdd) at=10n
  let half = supply_level/2

  * decisions at the end of each phase 1 (expected 0, 0 with compare low, 1, 0, 1, 0)
  meas tran held0 find v(decision) at=32n
  meas tran held1 find v(decision) at=72n
  meas tran held2 find v(decision) at=112n
  meas tran held3 find v(decision) at=152n
  meas tran held4 find v(decision) at=192n
  meas tran held5 find v(decision) at=232n
  let errors = 0
  if held0 > half
    let errors = errors + 1
  end
  if held1 > half
    let errors = errors + 1
  end
  if held2 < half
    let errors = errors + 1
  end
  if held3 > half
    let errors = errors + 1
  end
  if held4 < half
    let errors = errors + 1
  end
  if held5 > half
    let errors = errors + 1
  end

  * resolution of +1 mV and -1 mV from the phase 1 edge
  meas tran strobe_pos when v(phi1)=$&half rise=1 td=95n
  meas tran settle_pos when v(decision)=$&half rise=1 td=95n
  meas tran strobe_neg when v(phi1)=$&half rise=1 td=135n
  meas tran settle_neg when v(decision)=$&half fall=1 td=135n
  let resolve_pos_ns = (settle_pos - strobe_pos)*1e9
  let resolve_neg_ns = (settle_neg - strobe_neg)*1e9

  * kickback as charge drawn from the held node up to the decision, shown as volts on 8 pF
  * the decision is taken when the latch outputs have split by half the supply
  let split = abs(v(xdut.out_a) - v(xdut.out_b))
  meas tran decided_pos when split=$&half rise=1 td=99n
  let charge = integ(vkick#branch)
  meas tran charge_before find charge at=99n
  meas tran charge_high max charge from=99n to=$&decided_pos
  meas tran charge_low min charge from=99n to=$&decided_pos
  let kickback_mv = max(abs(charge_high - charge_before), abs(charge_low - charge_before))/8p*1e3

  * charge drawn over the whole strobe, which returns once the strobe ends
  meas tran strobe_high max charge from=99n to=112n
  meas tran strobe_low min charge from=99n to=112n
  let kickback_strobe_mv = max(abs(strobe_high - charge_before), abs(strobe_low - charge_before))/8p*1e3

  * idle current after a strobe held off by compare
  meas tran idle_current avg vmeter#branch from=90n to=99n
  let idle_na = idle_current*1e9

  print resolve_pos_ns resolve_neg_ns errors kickback_mv kickback_strobe_mv idle_na
end
set half = "$&half"
destroy all

* offset: the input against vmid at which the first strobe from rest decides high
* Each level is a fresh run up to the first strobe, so the latch and the held node start from rest
* as they do after the long idle time ahead of a calibration compare. The strobe is moved to 10 ns,
* by which an output latch that the operating point left between its states has settled (about 2 ns).
* inp is preset to the level and left floating on its 8.9 pF from 5 ns, and inn is fed from vmid
* through 50 ohm, as at a calibration compare. The model of the whole circuit takes this figure.
let supply = @vsupply[dc]
alter @vphase[pulse] = [ 0 $&supply 10n 100p 100p 9.5n 40n ]
alter @vfloat[pulse] = [ 1 0 5n 10p 10p 30n 40n ]
set lower = -0.025
set upper = 0.025
let shift = 0.1 + $lower
alter vsearch dc = $&shift
tran 20p 22.5n
meas tran held_lower find v(decision) at=22n
set held_lower = "$&held_lower"
destroy all
let shift = 0.1 + $upper
alter vsearch dc = $&shift
tran 20p 22.5n
meas tran held_upper find v(decision) at=22n
let bracketed = (held_upper gt $half) * ($held_lower lt $half)
if bracketed
  destroy all
  repeat 11
    let middle = ($lower + $upper)/2
    set middle = "$&middle"
    let shift = 0.1 + $middle
    alter vsearch dc = $&shift
    tran 20p 22.5n
    meas tran held find v(decision) at=22n
    if held > $half
      set upper = $middle
    else
      set lower = $middle
    end
    destroy all
  end
  let offset_mv = ($lower + $upper)/2*1e3
  print offset_mv
else
  echo offset outside -25 to +25 mV, so no offset figure
end
quit
.endc

.end
