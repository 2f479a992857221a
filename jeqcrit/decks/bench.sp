* jeqcrit bench ${cell} ${related} to ${pin} ${edge} at ${corner}
* stimulus: ${stimulus}
.lib "${models}" ${process}
${includes}
.temp ${temp}
.option ${options}
vpwr vpwr 0 ${vdd}
vgnd vgnd 0 0
${drivers}
xdut ${ports} ${cell}
cload ${pin} vgnd 1f
${nodesets}
${filter_drive}
xfilter1 fin vgnd vgnd vpwr vpwr filter1 sky130_fd_sc_hd__inv_1
xfilter2 filter1 vgnd vgnd vpwr vpwr filter2 sky130_fd_sc_hd__inv_1
* strike, one source for each edge
istrike_gnd ${pin} vgnd exp(0 0 1n 5p 1n 50p)
istrike_vdd vpwr ${pin} exp(0 0 1n 5p 1n 50p)
.save ${saves}
.end
