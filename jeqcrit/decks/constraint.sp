* jeqcrit constraint ${cell} ${pin} ${timing_type} to ${related} at ${corner}
* ${output} carries ${load} F, the first load point of its delay arc in the kit
.lib "${models}" ${process}
${includes}
.temp ${temp}
.option ${options}
.param stored=${stored}
vpwr vpwr 0 ${vdd}
vgnd vgnd 0 0
${drivers}
xdut ${ports} ${cell}
cload ${output} vgnd ${load}
${nodesets}
.save ${saves}
.end
