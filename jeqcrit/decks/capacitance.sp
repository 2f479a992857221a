* jeqcrit pin capacitance ${cell} at ${corner}
.lib "${models}" ${process}
${includes}
.temp ${temp}
.option ${options}
vpwr vpwr 0 ${vdd}
vgnd vgnd 0 0
${drivers}
xdut ${ports} ${cell}
${loads}
.save ${saves}
.end
