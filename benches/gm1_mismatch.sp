First transconductor gm over full scale, range low alone

.include benches/chain_cells.spice
.include benches/chain_supplies.spice
.include benches/gm1_circuit.spice

.control
* sweep range low alone
* The gm1 deck also sweeps range high; thirty extracted samples of both took over an hour of
* CPU, and the mismatch row holds range low only.
echo "sweeping v_id over +-260 mV"
dc vinp 0.47 0.73 2m
let vid = 2 * v(sp) - 1.2
let i_short = i(vshort)
setscale vid
wrdata gm1_sweep.txt i_short
echo "sweep written to gm1_sweep.txt"
.endc
.end
