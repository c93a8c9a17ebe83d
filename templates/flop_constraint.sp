* tockchar deck template -- arc kind: one probe of a setup_rising or hold_rising search.
* Cell {cell} (a flip-flop: clock {clock_pin}, data {data_pin}, output {output_pin}), corner {corner}.
* Each point: a fast pulse puts the output at its old value; the data edge and the clock edge under test are placed so
* that their 50 % crossings are the probe's offset apart. Measures (<tag>): t_clk, t_d (the two crossings, which the
* reader checks against the intended offset), t_q (qx crossing the output threshold after the clock edge: the output's
* arrival) and v_end (the output at the end of the run).
* Every point (templates/flop_point.sp) sets the load and the two piece-wise linear sources with alter (times written
* with 17 significant digits), runs one transient and makes its measures, each named with the point's tag.
* The flop is put in its old state by a fast clock pulse first: no .ic and no internal node name is used, so a
* netlist extracted from layout (other node names) runs in the same deck.
* rusage prints ngspice's own analysis time, which make bench adds up.
.option num_threads=1
.temp {temperature}
{model_includes}
{cell_subckt}
VPWR vpwr 0 {voltage}
VGND vgnd 0 0
VPB vpb 0 {voltage}
VNB vnb 0 0
VCLK clk 0 PWL({clk_pwl})
VD d 0 PWL({d_pwl})
XDUT {dut_pins} {cell}
* The arrival marker: qx follows the output, plus a step toward the new value just before the run ends, so that
* "when qx crosses the output threshold" always has an answer: the output's own crossing when it arrived, the
* step's when it never did (the reader tells them apart by the time).
VAUX aux 0 PWL({aux_pwl})
BQX qx 0 V=v(out)+v(aux)
CLOAD out 0 {load_farad}
.control
{points}
rusage
.endc
.end
