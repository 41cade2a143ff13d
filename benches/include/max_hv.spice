* largest voltage across the vin-domain nodes, a bound on any two terminals of an hv device; the nodes are saved
* here for a deck that saves only its own
.save vin vout xdut.gate xdut.out xdut.diode xdut.fb xdut.hold_hv xdut.hold_hv_b xdut.strobe_hv xdut.equalize_hv xdut.decision_hv xdut.vin_ok_hv xdut.bias_en_hv xdut.xcmp.o1 xdut.xcmp.o2 xdut.xcmp.tail xdut.xups.node_a xdut.xups.node_b xdut.xuph.node_a xdut.xuph.node_b
.control
let hv_top = vecmax(v(vin))
let hv_bottom = vecmin(v(vin))
foreach node vout xdut.gate xdut.out xdut.diode xdut.fb xdut.hold_hv xdut.hold_hv_b xdut.strobe_hv xdut.equalize_hv xdut.decision_hv xdut.vin_ok_hv xdut.bias_en_hv xdut.xcmp.o1 xdut.xcmp.o2 xdut.xcmp.tail xdut.xups.node_a xdut.xups.node_b xdut.xuph.node_a xdut.xuph.node_b
  let hv_top = max(hv_top, vecmax(v($node)))
  let hv_bottom = min(hv_bottom, vecmin(v($node)))
end
let max_hv_volts = hv_top - hv_bottom
echo "max_hv_volts = $&max_hv_volts"
.endc
