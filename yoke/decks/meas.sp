* yoke second-simulation deck: ${cell} at ${corner}
* ---------------------------------------------------------------------------
* meas.sp
* One crossing measured with .meas in its own deck
* ---------------------------------------------------------------------------

.lib "${models}" ${process}

${netlist}

.temp ${temp}
.options reltol=1e-4

Vvpwr vpwr 0 ${vdd}
Vvpb  vpb  0 ${vdd}
Vvgnd vgnd 0 0
Vvnb  vnb  0 0

${sources}

Xdut ${ports} ${cell}
Cload ${output} 0 ${load}

.tran ${step} ${stop} 0 ${step}
.meas tran crossing TRIG v(${input}) VAL=${input_level} ${input_edge}=1 TARG v(${output}) VAL=${output_level} ${output_edge}=1

.end
