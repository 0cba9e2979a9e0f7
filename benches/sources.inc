* supply, references and clock of the whole-circuit benches
* The references follow vdd, as the datasheet's power-up order asks: a reference above an
* unpowered vdd would forward-bias the n-wells under the precharge switches and the comparator pair.
* vdd ramps in 50 ns and the references follow 12.5 ns later, as in the dnl bench.
.param clock_start=75n
vsupply supply 0 pwl(0 0 50n {vdd})
rsupply supply vdd 1
* bench drivers on their own supply, so power counts the device alone
vdrive drive_source 0 pwl(0 0 50n {vdd})
rdrive drive_source vdd_drive 1
vrefh_source vrefh_source 0 pwl(0 0 50n 0 62.5n {vrefh})
rrefh vrefh_source vrefh 50
vrefl_source vrefl_source 0 pwl(0 0 50n 0 62.5n {vrefl})
rrefl vrefl_source vrefl 50
vmid_source vmid_source 0 pwl(0 0 50n 0 62.5n {vmid})
rmid vmid_source vmid 50
vclock clock_source 0 pulse(0 {vdd} {clock_start} 100p 100p 4.9n 10n)
rclock clock_source clk 50

* A line that the bench drives into the device is a bridge through the output resistance of the
* sg13g2_buf_1 that it replaces (1.7 kohm rising at tt), with that buffer's delays into a gate.
.model line_delay d_buffer(rise_delay=65p fall_delay=70p)
.model line_edge dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
