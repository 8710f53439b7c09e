First transconductor gm over full scale

* bias and DAC as schematics when integrator1 is judged alone
.include build/netlist/bias.spice
.include build/netlist/dac.spice

.include benches/chain_cells.spice
.include benches/chain_supplies.spice
.include benches/gm1_circuit.spice

.csparam logic_high = {vdd}

.control
echo "sweeping v_id over +-260 mV"
dc vinp 0.47 0.73 2m
let vid = 2 * v(sp) - 1.2
let i_short = i(vshort)
setscale vid
wrdata gm1_sweep.txt i_short
echo "sweep written to gm1_sweep.txt"

* repeat with range high
alter vrange dc = $&logic_high
echo "sweeping v_id over +-260 mV with range high"
dc vinp 0.47 0.73 2m
let vid = 2 * v(sp) - 1.2
let i_short = i(vshort)
setscale vid
wrdata gm1_sweep_high.txt i_short
echo "sweep written to gm1_sweep_high.txt"
.endc
.end
