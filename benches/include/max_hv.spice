* typed out by tools/gen_max_hv.py from xdut of benches/include/system.spice; edit the script, not this file
* largest voltage across two terminals of any of the 253 sg13_hv devices, each pair of terminals read at the same time point
.save bias_en cmp dvdd equalize iref strobe vin vin_ok vout vref xdut.bias_en_hv xdut.bias_en_hv_b
+ xdut.decision_hv xdut.diode xdut.equalize_hv xdut.equalize_hv_b xdut.fb xdut.gate xdut.hold_hv
+ xdut.hold_hv_b xdut.hold_n xdut.i_dac xdut.i_mon xdut.i_tail xdut.out xdut.strobe_hv xdut.strobe_hv_b
+ xdut.vin_ok_hv xdut.xbias.ncopy xdut.xbias.pgate xdut.xcmp.hold_b xdut.xcmp.mid1 xdut.xcmp.mid2 xdut.xcmp.o1
+ xdut.xcmp.o2 xdut.xcmp.reset_b xdut.xcmp.set_b xdut.xcmp.strobe_b xdut.xcmp.tail xdut.xcmp.x1 xdut.xcmp.x2
+ xdut.xcore.src_diode xdut.xcore.src_out xdut.xcore.xamp.tail xdut.xcore.xdac.mc1 xdut.xcore.xdac.sb0_0
+ xdut.xcore.xdac.sb1_0 xdut.xcore.xdac.sb1_1 xdut.xcore.xdac.sb2_0 xdut.xcore.xdac.sb2_1
+ xdut.xcore.xdac.sb2_2 xdut.xcore.xdac.sb2_3 xdut.xcore.xdac.sb3_0 xdut.xcore.xdac.sb3_1
+ xdut.xcore.xdac.sb3_2 xdut.xcore.xdac.sb3_3 xdut.xcore.xdac.sb3_4 xdut.xcore.xdac.sb3_5
+ xdut.xcore.xdac.sb3_6 xdut.xcore.xdac.sb3_7 xdut.xcore.xdac.sb4_0 xdut.xcore.xdac.sb4_1
+ xdut.xcore.xdac.sb4_2 xdut.xcore.xdac.sb4_3 xdut.xcore.xdac.sb4_4 xdut.xcore.xdac.sb4_5
+ xdut.xcore.xdac.sb4_6 xdut.xcore.xdac.sb4_7 xdut.xcore.xdac.sb4_8 xdut.xcore.xdac.sb4_9
+ xdut.xcore.xdac.sb4_10 xdut.xcore.xdac.sb4_11 xdut.xcore.xdac.sb4_12 xdut.xcore.xdac.sb4_13
+ xdut.xcore.xdac.sb4_14 xdut.xcore.xdac.sb4_15 xdut.xcore.xdac.sb5_0 xdut.xcore.xdac.sb5_1
+ xdut.xcore.xdac.sb5_2 xdut.xcore.xdac.sb5_3 xdut.xcore.xdac.sb5_4 xdut.xcore.xdac.sb5_5
+ xdut.xcore.xdac.sb5_6 xdut.xcore.xdac.sb5_7 xdut.xcore.xdac.sb5_8 xdut.xcore.xdac.sb5_9
+ xdut.xcore.xdac.sb5_10 xdut.xcore.xdac.sb5_11 xdut.xcore.xdac.sb5_12 xdut.xcore.xdac.sb5_13
+ xdut.xcore.xdac.sb5_14 xdut.xcore.xdac.sb5_15 xdut.xcore.xdac.sb5_16 xdut.xcore.xdac.sb5_17
+ xdut.xcore.xdac.sb5_18 xdut.xcore.xdac.sb5_19 xdut.xcore.xdac.sb5_20 xdut.xcore.xdac.sb5_21
+ xdut.xcore.xdac.sb5_22 xdut.xcore.xdac.sb5_23 xdut.xcore.xdac.sb5_24 xdut.xcore.xdac.sb5_25
+ xdut.xcore.xdac.sb5_26 xdut.xcore.xdac.sb5_27 xdut.xcore.xdac.sb5_28 xdut.xcore.xdac.sb5_29
+ xdut.xcore.xdac.sb5_30 xdut.xcore.xdac.sb5_31 xdut.xcore.xdac.sc0 xdut.xcore.xdac.sc1 xdut.xcore.xdac.sd0
+ xdut.xcore.xdac.sd1 xdut.xcore.xdac.sd2 xdut.xcore.xdac.sd3 xdut.xcore.xdac.sd4 xdut.xcore.xdac.sd5
+ xdut.xcore.xdac.sd6 xdut.xcore.xdac.sd7 xdut.xcore.xdac.sd8 xdut.xcore.xdac.sd9 xdut.xcore.xdac.sd10
+ xdut.xcore.xdac.sd11 xdut.xcore.xdac.sd12 xdut.xcore.xdac.sd13 xdut.xcore.xdac.sd14 xdut.xcore.xdac.sd15
+ xdut.xcore.xdac.sd16 xdut.xcore.xdac.sd17 xdut.xcore.xdac.sd18 xdut.xcore.xdac.sd19 xdut.xcore.xdac.sd20
+ xdut.xcore.xdac.sd21 xdut.xcore.xdac.sd22 xdut.xcore.xdac.sd23 xdut.xcore.xdac.sd24 xdut.xcore.xdac.sd25
+ xdut.xcore.xdac.sd26 xdut.xcore.xdac.sd27 xdut.xcore.xdac.sd28 xdut.xcore.xdac.sd29 xdut.xcore.xdac.sd30
+ xdut.xcore.xdac.sd31 xdut.xcore.xdac.sh0 xdut.xcore.xdac.sh1 xdut.xcore.xdac.sh2 xdut.xcore.xdac.sh3
+ xdut.xcore.xdac.sh4 xdut.xcore.xdac.sh5 xdut.xcore.xdac.sh6 xdut.xcore.xdac.sh7 xdut.xcore.xdac.sh8
+ xdut.xcore.xdac.sh9 xdut.xcore.xdac.sh10 xdut.xcore.xdac.sh11 xdut.xcore.xdac.sh12 xdut.xcore.xdac.sh13
+ xdut.xcore.xdac.sh14 xdut.xcore.xdac.sh15 xdut.xcore.xdac.sh16 xdut.xcore.xdac.sh17 xdut.xcore.xdac.sh18
+ xdut.xcore.xdac.sh19 xdut.xcore.xdac.sh20 xdut.xcore.xdac.sh21 xdut.xcore.xdac.sh22 xdut.xcore.xdac.sh23
+ xdut.xcore.xdac.sh24 xdut.xcore.xdac.sh25 xdut.xcore.xdac.sh26 xdut.xcore.xdac.sh27 xdut.xcore.xdac.sh28
+ xdut.xcore.xdac.sh29 xdut.xcore.xdac.sh30 xdut.xcore.xdac.sh31 xdut.xdnc.mid xdut.xdnv.mid
+ xdut.xmon.decision xdut.xmon.first xdut.xmon.gain_source xdut.xmon.hyst xdut.xmon.mirror xdut.xmon.out_b
+ xdut.xmon.pbias xdut.xmon.tail xdut.xmon.tap xdut.xupb.in_b xdut.xupb.node_a xdut.xupb.node_b xdut.xupb.weak
+ xdut.xupe.in_b xdut.xupe.node_a xdut.xupe.node_b xdut.xupe.weak xdut.xuph.in_b xdut.xuph.node_a
+ xdut.xuph.node_b xdut.xuph.weak xdut.xups.in_b xdut.xups.node_a xdut.xups.node_b xdut.xups.weak
.control
let max_hv_volts = 0
let hv_pairs_read = 0

* against ground
foreach node bias_en cmp equalize iref strobe vin_ok vout vref xdut.bias_en_hv xdut.bias_en_hv_b
+ xdut.decision_hv xdut.diode xdut.equalize_hv xdut.equalize_hv_b xdut.fb xdut.gate xdut.hold_hv
+ xdut.hold_hv_b xdut.hold_n xdut.i_dac xdut.i_mon xdut.i_tail xdut.out xdut.strobe_hv xdut.strobe_hv_b
+ xdut.vin_ok_hv xdut.xbias.ncopy xdut.xbias.pgate xdut.xcmp.hold_b xdut.xcmp.mid1 xdut.xcmp.mid2 xdut.xcmp.o1
+ xdut.xcmp.o2 xdut.xcmp.reset_b xdut.xcmp.set_b xdut.xcmp.strobe_b xdut.xcmp.x1 xdut.xcmp.x2
+ xdut.xcore.src_diode xdut.xcore.src_out xdut.xcore.xamp.tail xdut.xcore.xdac.mc1 xdut.xcore.xdac.sb0_0
+ xdut.xcore.xdac.sb1_0 xdut.xcore.xdac.sb1_1 xdut.xcore.xdac.sb2_0 xdut.xcore.xdac.sb2_1
+ xdut.xcore.xdac.sb2_2 xdut.xcore.xdac.sb2_3 xdut.xcore.xdac.sb3_0 xdut.xcore.xdac.sb3_1
+ xdut.xcore.xdac.sb3_2 xdut.xcore.xdac.sb3_3 xdut.xcore.xdac.sb3_4 xdut.xcore.xdac.sb3_5
+ xdut.xcore.xdac.sb3_6 xdut.xcore.xdac.sb3_7 xdut.xcore.xdac.sb4_0 xdut.xcore.xdac.sb4_1
+ xdut.xcore.xdac.sb4_2 xdut.xcore.xdac.sb4_3 xdut.xcore.xdac.sb4_4 xdut.xcore.xdac.sb4_5
+ xdut.xcore.xdac.sb4_6 xdut.xcore.xdac.sb4_7 xdut.xcore.xdac.sb4_8 xdut.xcore.xdac.sb4_9
+ xdut.xcore.xdac.sb4_10 xdut.xcore.xdac.sb4_11 xdut.xcore.xdac.sb4_12 xdut.xcore.xdac.sb4_13
+ xdut.xcore.xdac.sb4_14 xdut.xcore.xdac.sb4_15 xdut.xcore.xdac.sb5_0 xdut.xcore.xdac.sb5_1
+ xdut.xcore.xdac.sb5_2 xdut.xcore.xdac.sb5_3 xdut.xcore.xdac.sb5_4 xdut.xcore.xdac.sb5_5
+ xdut.xcore.xdac.sb5_6 xdut.xcore.xdac.sb5_7 xdut.xcore.xdac.sb5_8 xdut.xcore.xdac.sb5_9
+ xdut.xcore.xdac.sb5_10 xdut.xcore.xdac.sb5_11 xdut.xcore.xdac.sb5_12 xdut.xcore.xdac.sb5_13
+ xdut.xcore.xdac.sb5_14 xdut.xcore.xdac.sb5_15 xdut.xcore.xdac.sb5_16 xdut.xcore.xdac.sb5_17
+ xdut.xcore.xdac.sb5_18 xdut.xcore.xdac.sb5_19 xdut.xcore.xdac.sb5_20 xdut.xcore.xdac.sb5_21
+ xdut.xcore.xdac.sb5_22 xdut.xcore.xdac.sb5_23 xdut.xcore.xdac.sb5_24 xdut.xcore.xdac.sb5_25
+ xdut.xcore.xdac.sb5_26 xdut.xcore.xdac.sb5_27 xdut.xcore.xdac.sb5_28 xdut.xcore.xdac.sb5_29
+ xdut.xcore.xdac.sb5_30 xdut.xcore.xdac.sb5_31 xdut.xcore.xdac.sc0 xdut.xcore.xdac.sc1 xdut.xcore.xdac.sd0
+ xdut.xcore.xdac.sd1 xdut.xcore.xdac.sd2 xdut.xcore.xdac.sd3 xdut.xcore.xdac.sd4 xdut.xcore.xdac.sd5
+ xdut.xcore.xdac.sd6 xdut.xcore.xdac.sd7 xdut.xcore.xdac.sd8 xdut.xcore.xdac.sd9 xdut.xcore.xdac.sd10
+ xdut.xcore.xdac.sd11 xdut.xcore.xdac.sd12 xdut.xcore.xdac.sd13 xdut.xcore.xdac.sd14 xdut.xcore.xdac.sd15
+ xdut.xcore.xdac.sd16 xdut.xcore.xdac.sd17 xdut.xcore.xdac.sd18 xdut.xcore.xdac.sd19 xdut.xcore.xdac.sd20
+ xdut.xcore.xdac.sd21 xdut.xcore.xdac.sd22 xdut.xcore.xdac.sd23 xdut.xcore.xdac.sd24 xdut.xcore.xdac.sd25
+ xdut.xcore.xdac.sd26 xdut.xcore.xdac.sd27 xdut.xcore.xdac.sd28 xdut.xcore.xdac.sd29 xdut.xcore.xdac.sd30
+ xdut.xcore.xdac.sd31 xdut.xcore.xdac.sh0 xdut.xcore.xdac.sh1 xdut.xcore.xdac.sh2 xdut.xcore.xdac.sh3
+ xdut.xcore.xdac.sh4 xdut.xcore.xdac.sh5 xdut.xcore.xdac.sh6 xdut.xcore.xdac.sh7 xdut.xcore.xdac.sh8
+ xdut.xcore.xdac.sh9 xdut.xcore.xdac.sh10 xdut.xcore.xdac.sh11 xdut.xcore.xdac.sh12 xdut.xcore.xdac.sh13
+ xdut.xcore.xdac.sh14 xdut.xcore.xdac.sh15 xdut.xcore.xdac.sh16 xdut.xcore.xdac.sh17 xdut.xcore.xdac.sh18
+ xdut.xcore.xdac.sh19 xdut.xcore.xdac.sh20 xdut.xcore.xdac.sh21 xdut.xcore.xdac.sh22 xdut.xcore.xdac.sh23
+ xdut.xcore.xdac.sh24 xdut.xcore.xdac.sh25 xdut.xcore.xdac.sh26 xdut.xcore.xdac.sh27 xdut.xcore.xdac.sh28
+ xdut.xcore.xdac.sh29 xdut.xcore.xdac.sh30 xdut.xcore.xdac.sh31 xdut.xdnc.mid xdut.xdnv.mid
+ xdut.xmon.decision xdut.xmon.first xdut.xmon.hyst xdut.xmon.mirror xdut.xmon.out_b xdut.xmon.pbias
+ xdut.xmon.tail xdut.xmon.tap xdut.xupb.in_b xdut.xupb.node_a xdut.xupb.node_b xdut.xupe.in_b
+ xdut.xupe.node_a xdut.xupe.node_b xdut.xuph.in_b xdut.xuph.node_a xdut.xuph.node_b xdut.xups.in_b
+ xdut.xups.node_a xdut.xups.node_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v($node))
end

* against bias_en
foreach node xdut.xupb.node_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(bias_en) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(bias_en) - v($node))
end

* against cmp
foreach node dvdd xdut.xdnc.mid
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(cmp) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(cmp) - v($node))
end

* against dvdd
foreach node vin vin_ok xdut.decision_hv xdut.vin_ok_hv xdut.xdnc.mid xdut.xdnv.mid xdut.xupb.node_b
+ xdut.xupb.weak xdut.xupe.node_b xdut.xupe.weak xdut.xuph.node_b xdut.xuph.weak xdut.xups.node_b
+ xdut.xups.weak
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(dvdd) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(dvdd) - v($node))
end

* against equalize
foreach node xdut.xupe.node_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(equalize) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(equalize) - v($node))
end

* against iref
foreach node xdut.xbias.ncopy
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(iref) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(iref) - v($node))
end

* against strobe
foreach node xdut.xups.node_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(strobe) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(strobe) - v($node))
end

* against vin
foreach node vout xdut.bias_en_hv xdut.bias_en_hv_b xdut.decision_hv xdut.diode xdut.equalize_hv
+ xdut.equalize_hv_b xdut.gate xdut.hold_hv xdut.hold_hv_b xdut.i_dac xdut.i_mon xdut.i_tail xdut.out
+ xdut.strobe_hv xdut.strobe_hv_b xdut.vin_ok_hv xdut.xbias.pgate xdut.xcmp.hold_b xdut.xcmp.o1 xdut.xcmp.o2
+ xdut.xcmp.reset_b xdut.xcmp.set_b xdut.xcmp.strobe_b xdut.xcmp.tail xdut.xcmp.x1 xdut.xcmp.x2
+ xdut.xcore.src_diode xdut.xcore.src_out xdut.xmon.decision xdut.xmon.first xdut.xmon.gain_source
+ xdut.xmon.mirror xdut.xmon.out_b xdut.xmon.pbias xdut.xupb.node_a xdut.xupb.node_b xdut.xupb.weak
+ xdut.xupe.node_a xdut.xupe.node_b xdut.xupe.weak xdut.xuph.node_a xdut.xuph.node_b xdut.xuph.weak
+ xdut.xups.node_a xdut.xups.node_b xdut.xups.weak
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(vin) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(vin) - v($node))
end

* against vin_ok
foreach node xdut.xdnv.mid
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(vin_ok) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(vin_ok) - v($node))
end

* against vout
foreach node xdut.fb xdut.gate xdut.hold_hv_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(vout) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(vout) - v($node))
end

* against vref
foreach node xdut.fb xdut.hold_hv xdut.out xdut.xcore.xamp.tail xdut.xmon.decision xdut.xmon.mirror
+ xdut.xmon.tail
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(vref) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(vref) - v($node))
end

* against xdut.bias_en_hv
foreach node xdut.xbias.ncopy xdut.xbias.pgate xdut.xupb.node_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.bias_en_hv) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.bias_en_hv) - v($node))
end

* against xdut.bias_en_hv_b
foreach node xdut.xupb.node_a
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.bias_en_hv_b) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.bias_en_hv_b) - v($node))
end

* against xdut.decision_hv
foreach node xdut.xcmp.hold_b xdut.xcmp.mid1 xdut.xcmp.mid2 xdut.xcmp.set_b xdut.xdnc.mid
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.decision_hv) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.decision_hv) - v($node))
end

* against xdut.diode
foreach node xdut.equalize_hv xdut.equalize_hv_b xdut.fb xdut.out xdut.xcmp.tail xdut.xcmp.x2
+ xdut.xcore.src_diode xdut.xcore.src_out xdut.xcore.xamp.tail
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.diode) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.diode) - v($node))
end

* against xdut.equalize_hv
foreach node xdut.out xdut.xupe.node_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.equalize_hv) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.equalize_hv) - v($node))
end

* against xdut.equalize_hv_b
foreach node xdut.out xdut.xupe.node_a
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.equalize_hv_b) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.equalize_hv_b) - v($node))
end

* against xdut.fb
foreach node xdut.hold_hv xdut.hold_hv_b xdut.xcore.xamp.tail
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.fb) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.fb) - v($node))
end

* against xdut.gate
foreach node xdut.hold_hv xdut.hold_hv_b xdut.out
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.gate) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.gate) - v($node))
end

* against xdut.hold_hv
foreach node xdut.out xdut.xuph.node_a
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.hold_hv) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.hold_hv) - v($node))
end

* against xdut.hold_hv_b
foreach node xdut.out xdut.xuph.node_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.hold_hv_b) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.hold_hv_b) - v($node))
end

* against xdut.hold_n
foreach node xdut.xuph.node_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.hold_n) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.hold_n) - v($node))
end

* against xdut.i_dac
foreach node xdut.xbias.pgate xdut.xcore.src_diode xdut.xcore.src_out xdut.xcore.xdac.mc1
+ xdut.xcore.xdac.sb0_0 xdut.xcore.xdac.sb1_0 xdut.xcore.xdac.sb1_1 xdut.xcore.xdac.sb2_0
+ xdut.xcore.xdac.sb2_1 xdut.xcore.xdac.sb2_2 xdut.xcore.xdac.sb2_3 xdut.xcore.xdac.sb3_0
+ xdut.xcore.xdac.sb3_1 xdut.xcore.xdac.sb3_2 xdut.xcore.xdac.sb3_3 xdut.xcore.xdac.sb3_4
+ xdut.xcore.xdac.sb3_5 xdut.xcore.xdac.sb3_6 xdut.xcore.xdac.sb3_7 xdut.xcore.xdac.sb4_0
+ xdut.xcore.xdac.sb4_1 xdut.xcore.xdac.sb4_2 xdut.xcore.xdac.sb4_3 xdut.xcore.xdac.sb4_4
+ xdut.xcore.xdac.sb4_5 xdut.xcore.xdac.sb4_6 xdut.xcore.xdac.sb4_7 xdut.xcore.xdac.sb4_8
+ xdut.xcore.xdac.sb4_9 xdut.xcore.xdac.sb4_10 xdut.xcore.xdac.sb4_11 xdut.xcore.xdac.sb4_12
+ xdut.xcore.xdac.sb4_13 xdut.xcore.xdac.sb4_14 xdut.xcore.xdac.sb4_15 xdut.xcore.xdac.sb5_0
+ xdut.xcore.xdac.sb5_1 xdut.xcore.xdac.sb5_2 xdut.xcore.xdac.sb5_3 xdut.xcore.xdac.sb5_4
+ xdut.xcore.xdac.sb5_5 xdut.xcore.xdac.sb5_6 xdut.xcore.xdac.sb5_7 xdut.xcore.xdac.sb5_8
+ xdut.xcore.xdac.sb5_9 xdut.xcore.xdac.sb5_10 xdut.xcore.xdac.sb5_11 xdut.xcore.xdac.sb5_12
+ xdut.xcore.xdac.sb5_13 xdut.xcore.xdac.sb5_14 xdut.xcore.xdac.sb5_15 xdut.xcore.xdac.sb5_16
+ xdut.xcore.xdac.sb5_17 xdut.xcore.xdac.sb5_18 xdut.xcore.xdac.sb5_19 xdut.xcore.xdac.sb5_20
+ xdut.xcore.xdac.sb5_21 xdut.xcore.xdac.sb5_22 xdut.xcore.xdac.sb5_23 xdut.xcore.xdac.sb5_24
+ xdut.xcore.xdac.sb5_25 xdut.xcore.xdac.sb5_26 xdut.xcore.xdac.sb5_27 xdut.xcore.xdac.sb5_28
+ xdut.xcore.xdac.sb5_29 xdut.xcore.xdac.sb5_30 xdut.xcore.xdac.sb5_31 xdut.xcore.xdac.sc0 xdut.xcore.xdac.sc1
+ xdut.xcore.xdac.sd0 xdut.xcore.xdac.sd1 xdut.xcore.xdac.sd2 xdut.xcore.xdac.sd3 xdut.xcore.xdac.sd4
+ xdut.xcore.xdac.sd5 xdut.xcore.xdac.sd6 xdut.xcore.xdac.sd7 xdut.xcore.xdac.sd8 xdut.xcore.xdac.sd9
+ xdut.xcore.xdac.sd10 xdut.xcore.xdac.sd11 xdut.xcore.xdac.sd12 xdut.xcore.xdac.sd13 xdut.xcore.xdac.sd14
+ xdut.xcore.xdac.sd15 xdut.xcore.xdac.sd16 xdut.xcore.xdac.sd17 xdut.xcore.xdac.sd18 xdut.xcore.xdac.sd19
+ xdut.xcore.xdac.sd20 xdut.xcore.xdac.sd21 xdut.xcore.xdac.sd22 xdut.xcore.xdac.sd23 xdut.xcore.xdac.sd24
+ xdut.xcore.xdac.sd25 xdut.xcore.xdac.sd26 xdut.xcore.xdac.sd27 xdut.xcore.xdac.sd28 xdut.xcore.xdac.sd29
+ xdut.xcore.xdac.sd30 xdut.xcore.xdac.sd31 xdut.xcore.xdac.sh0 xdut.xcore.xdac.sh1 xdut.xcore.xdac.sh2
+ xdut.xcore.xdac.sh3 xdut.xcore.xdac.sh4 xdut.xcore.xdac.sh5 xdut.xcore.xdac.sh6 xdut.xcore.xdac.sh7
+ xdut.xcore.xdac.sh8 xdut.xcore.xdac.sh9 xdut.xcore.xdac.sh10 xdut.xcore.xdac.sh11 xdut.xcore.xdac.sh12
+ xdut.xcore.xdac.sh13 xdut.xcore.xdac.sh14 xdut.xcore.xdac.sh15 xdut.xcore.xdac.sh16 xdut.xcore.xdac.sh17
+ xdut.xcore.xdac.sh18 xdut.xcore.xdac.sh19 xdut.xcore.xdac.sh20 xdut.xcore.xdac.sh21 xdut.xcore.xdac.sh22
+ xdut.xcore.xdac.sh23 xdut.xcore.xdac.sh24 xdut.xcore.xdac.sh25 xdut.xcore.xdac.sh26 xdut.xcore.xdac.sh27
+ xdut.xcore.xdac.sh28 xdut.xcore.xdac.sh29 xdut.xcore.xdac.sh30 xdut.xcore.xdac.sh31
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.i_dac) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.i_dac) - v($node))
end

* against xdut.i_mon
foreach node xdut.xbias.pgate xdut.xmon.pbias xdut.xmon.tail
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.i_mon) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.i_mon) - v($node))
end

* against xdut.i_tail
foreach node xdut.xbias.pgate xdut.xcore.xamp.tail
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.i_tail) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.i_tail) - v($node))
end

* against xdut.out
foreach node xdut.xcmp.tail xdut.xcmp.x1 xdut.xcore.src_out xdut.xcore.xamp.tail
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.out) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.out) - v($node))
end

* against xdut.strobe_hv
foreach node xdut.xcmp.strobe_b xdut.xups.node_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.strobe_hv) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.strobe_hv) - v($node))
end

* against xdut.strobe_hv_b
foreach node xdut.xups.node_a
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.strobe_hv_b) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.strobe_hv_b) - v($node))
end

* against xdut.vin_ok_hv
foreach node xdut.xdnv.mid xdut.xmon.out_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.vin_ok_hv) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.vin_ok_hv) - v($node))
end

* against xdut.xbias.ncopy
foreach node xdut.xbias.pgate
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xbias.ncopy) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xbias.ncopy) - v($node))
end

* against xdut.xcmp.hold_b
foreach node xdut.xcmp.mid1 xdut.xcmp.mid2 xdut.xcmp.reset_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xcmp.hold_b) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xcmp.hold_b) - v($node))
end

* against xdut.xcmp.mid1
foreach node xdut.xcmp.set_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xcmp.mid1) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xcmp.mid1) - v($node))
end

* against xdut.xcmp.mid2
foreach node xdut.xcmp.reset_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xcmp.mid2) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xcmp.mid2) - v($node))
end

* against xdut.xcmp.o1
foreach node xdut.xcmp.o2 xdut.xcmp.reset_b xdut.xcmp.strobe_b xdut.xcmp.x1 xdut.xcmp.x2
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xcmp.o1) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xcmp.o1) - v($node))
end

* against xdut.xcmp.o2
foreach node xdut.xcmp.set_b xdut.xcmp.strobe_b xdut.xcmp.x1 xdut.xcmp.x2
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xcmp.o2) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xcmp.o2) - v($node))
end

* against xdut.xcmp.strobe_b
foreach node xdut.xcmp.tail xdut.xcmp.x1 xdut.xcmp.x2
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xcmp.strobe_b) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xcmp.strobe_b) - v($node))
end

* against xdut.xcmp.tail
foreach node xdut.xcmp.x1 xdut.xcmp.x2
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xcmp.tail) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xcmp.tail) - v($node))
end

* against xdut.xcore.src_diode
foreach node xdut.xcore.xdac.sh0 xdut.xcore.xdac.sh1 xdut.xcore.xdac.sh2 xdut.xcore.xdac.sh3
+ xdut.xcore.xdac.sh4 xdut.xcore.xdac.sh5 xdut.xcore.xdac.sh6 xdut.xcore.xdac.sh7 xdut.xcore.xdac.sh8
+ xdut.xcore.xdac.sh9 xdut.xcore.xdac.sh10 xdut.xcore.xdac.sh11 xdut.xcore.xdac.sh12 xdut.xcore.xdac.sh13
+ xdut.xcore.xdac.sh14 xdut.xcore.xdac.sh15 xdut.xcore.xdac.sh16 xdut.xcore.xdac.sh17 xdut.xcore.xdac.sh18
+ xdut.xcore.xdac.sh19 xdut.xcore.xdac.sh20 xdut.xcore.xdac.sh21 xdut.xcore.xdac.sh22 xdut.xcore.xdac.sh23
+ xdut.xcore.xdac.sh24 xdut.xcore.xdac.sh25 xdut.xcore.xdac.sh26 xdut.xcore.xdac.sh27 xdut.xcore.xdac.sh28
+ xdut.xcore.xdac.sh29 xdut.xcore.xdac.sh30 xdut.xcore.xdac.sh31
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xcore.src_diode) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xcore.src_diode) - v($node))
end

* against xdut.xcore.src_out
foreach node xdut.xcore.xdac.mc1 xdut.xcore.xdac.sb0_0 xdut.xcore.xdac.sb1_0 xdut.xcore.xdac.sb1_1
+ xdut.xcore.xdac.sb2_0 xdut.xcore.xdac.sb2_1 xdut.xcore.xdac.sb2_2 xdut.xcore.xdac.sb2_3
+ xdut.xcore.xdac.sb3_0 xdut.xcore.xdac.sb3_1 xdut.xcore.xdac.sb3_2 xdut.xcore.xdac.sb3_3
+ xdut.xcore.xdac.sb3_4 xdut.xcore.xdac.sb3_5 xdut.xcore.xdac.sb3_6 xdut.xcore.xdac.sb3_7
+ xdut.xcore.xdac.sb4_0 xdut.xcore.xdac.sb4_1 xdut.xcore.xdac.sb4_2 xdut.xcore.xdac.sb4_3
+ xdut.xcore.xdac.sb4_4 xdut.xcore.xdac.sb4_5 xdut.xcore.xdac.sb4_6 xdut.xcore.xdac.sb4_7
+ xdut.xcore.xdac.sb4_8 xdut.xcore.xdac.sb4_9 xdut.xcore.xdac.sb4_10 xdut.xcore.xdac.sb4_11
+ xdut.xcore.xdac.sb4_12 xdut.xcore.xdac.sb4_13 xdut.xcore.xdac.sb4_14 xdut.xcore.xdac.sb4_15
+ xdut.xcore.xdac.sb5_0 xdut.xcore.xdac.sb5_1 xdut.xcore.xdac.sb5_2 xdut.xcore.xdac.sb5_3
+ xdut.xcore.xdac.sb5_4 xdut.xcore.xdac.sb5_5 xdut.xcore.xdac.sb5_6 xdut.xcore.xdac.sb5_7
+ xdut.xcore.xdac.sb5_8 xdut.xcore.xdac.sb5_9 xdut.xcore.xdac.sb5_10 xdut.xcore.xdac.sb5_11
+ xdut.xcore.xdac.sb5_12 xdut.xcore.xdac.sb5_13 xdut.xcore.xdac.sb5_14 xdut.xcore.xdac.sb5_15
+ xdut.xcore.xdac.sb5_16 xdut.xcore.xdac.sb5_17 xdut.xcore.xdac.sb5_18 xdut.xcore.xdac.sb5_19
+ xdut.xcore.xdac.sb5_20 xdut.xcore.xdac.sb5_21 xdut.xcore.xdac.sb5_22 xdut.xcore.xdac.sb5_23
+ xdut.xcore.xdac.sb5_24 xdut.xcore.xdac.sb5_25 xdut.xcore.xdac.sb5_26 xdut.xcore.xdac.sb5_27
+ xdut.xcore.xdac.sb5_28 xdut.xcore.xdac.sb5_29 xdut.xcore.xdac.sb5_30 xdut.xcore.xdac.sb5_31
+ xdut.xcore.xdac.sc0
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xcore.src_out) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xcore.src_out) - v($node))
end

* against xdut.xcore.xdac.mc1
foreach node xdut.xcore.xdac.sc1
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xcore.xdac.mc1) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xcore.xdac.mc1) - v($node))
end

* against xdut.xmon.decision
foreach node xdut.xmon.first xdut.xmon.gain_source xdut.xmon.out_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xmon.decision) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xmon.decision) - v($node))
end

* against xdut.xmon.first
foreach node xdut.xmon.gain_source xdut.xmon.mirror xdut.xmon.tail xdut.xmon.tap
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xmon.first) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xmon.first) - v($node))
end

* against xdut.xmon.gain_source
foreach node xdut.xmon.pbias
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xmon.gain_source) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xmon.gain_source) - v($node))
end

* against xdut.xmon.hyst
foreach node xdut.xmon.out_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xmon.hyst) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xmon.hyst) - v($node))
end

* against xdut.xmon.mirror
foreach node xdut.xmon.tail
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xmon.mirror) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xmon.mirror) - v($node))
end

* against xdut.xmon.tail
foreach node xdut.xmon.tap
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xmon.tail) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xmon.tail) - v($node))
end

* against xdut.xupb.in_b
foreach node xdut.xupb.node_a
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xupb.in_b) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xupb.in_b) - v($node))
end

* against xdut.xupb.node_a
foreach node xdut.xupb.node_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xupb.node_a) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xupb.node_a) - v($node))
end

* against xdut.xupb.node_b
foreach node xdut.xupb.weak
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xupb.node_b) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xupb.node_b) - v($node))
end

* against xdut.xupe.in_b
foreach node xdut.xupe.node_a
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xupe.in_b) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xupe.in_b) - v($node))
end

* against xdut.xupe.node_a
foreach node xdut.xupe.node_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xupe.node_a) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xupe.node_a) - v($node))
end

* against xdut.xupe.node_b
foreach node xdut.xupe.weak
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xupe.node_b) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xupe.node_b) - v($node))
end

* against xdut.xuph.in_b
foreach node xdut.xuph.node_a
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xuph.in_b) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xuph.in_b) - v($node))
end

* against xdut.xuph.node_a
foreach node xdut.xuph.node_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xuph.node_a) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xuph.node_a) - v($node))
end

* against xdut.xuph.node_b
foreach node xdut.xuph.weak
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xuph.node_b) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xuph.node_b) - v($node))
end

* against xdut.xups.in_b
foreach node xdut.xups.node_a
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xups.in_b) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xups.in_b) - v($node))
end

* against xdut.xups.node_a
foreach node xdut.xups.node_b
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xups.node_a) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xups.node_a) - v($node))
end

* against xdut.xups.node_b
foreach node xdut.xups.weak
  let max_hv_volts = max(max_hv_volts, vecmax(abs(v(xdut.xups.node_b) - v($node))))
  let hv_pairs_read = hv_pairs_read + 1 + 0*vecmax(v(xdut.xups.node_b) - v($node))
end

if hv_pairs_read = 592
  echo "max_hv_volts = $&max_hv_volts"
else
  echo "Error: max_hv_volts read $&hv_pairs_read of 592 terminal pairs"
end
.endc
