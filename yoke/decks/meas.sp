* yoke second-simulation deck: ${cell} at ${corner}
* ---------------------------------------------------------------------------
* meas.sp
* One input edge measured with .meas in its own deck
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
${measures}

.end
