First transconductor gm over full scale, range low alone

.include benches/chain_cells.spice
.include benches/chain_supplies.spice
.include benches/gm1_circuit.spice

.control
* sweep in 2 mV steps of vinp
* Thirty extracted sweeps at 1 mV took over an hour of CPU; at 2 mV each 20 mV slope window
* still holds six points, and two samples read 0.2034 and 0.1087 % against 0.2121 and 0.1093 %.
echo "sweeping v_id over +-260 mV"
dc vinp 0.47 0.73 2m
let vid = 2 * v(sp) - 1.2
let i_short = i(vshort)
setscale vid
wrdata gm1_sweep.txt i_short
echo "sweep written to gm1_sweep.txt"
.endc
.end
