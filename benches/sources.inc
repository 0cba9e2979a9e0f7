* supply, references and clock of the whole-circuit benches
* The references follow vdd, as the datasheet's power-up order asks: a reference above an
* unpowered vdd would forward-bias the n-wells under the precharge switches and the comparator pair.
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 1
* bench drivers on their own supply, so power counts the device alone
vdrive drive_source 0 pwl(0 0 200n {vdd})
rdrive drive_source vdd_drive 1
vrefh_source vrefh_source 0 pwl(0 0 200n 0 250n {vrefh})
rrefh vrefh_source vrefh 50
vrefl_source vrefl_source 0 pwl(0 0 200n 0 250n {vrefl})
rrefl vrefl_source vrefl 50
vmid_source vmid_source 0 pwl(0 0 200n 0 250n {vmid})
rmid vmid_source vmid 50
vclock clock_source 0 pulse(0 {vdd} 300n 100p 100p 4.9n 10n)
rclock clock_source clk 50
