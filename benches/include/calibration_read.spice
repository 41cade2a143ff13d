* figures of a calibration read over the last microsecond of a run that ends at 16 us
* the window opens 1.2 us after the release of hold: at ss, 2.5 V and -40 C the output's rise cuts the
* compensation buffer off, the output is within 1% only 0.9 us after the release, and a window 0.5 us earlier read
* up to 4.7 mV low
.control
meas tran vout_end avg v(vout) from=15u to=16u
meas tran vref_end avg v(vref) from=15u to=16u
let error_mv = (vout_end - vref_end)*1000

* drift of the error across the reading window, from its first to its last 0.2 us
let difference = v(vout) - v(vref)
meas tran window_start avg difference from=15u to=15.2u
meas tran window_end avg difference from=15.8u to=16u
let drift_uv = abs(window_end - window_start)*1e6

* the replica unit at the bit-4 strobe against its value at the end
meas tran t_strobe4 when v(strobe)=0.5 rise=2
meas tran unit_strobe4 find i(vunit_probe) at=t_strobe4
meas tran unit_end avg i(vunit_probe) from=15u to=16u
let dac_settle_pct = 100*unit_strobe4/unit_end

* a window past the end of the run reads as empty rather than failing, so a run that stopped short prints no figure
let reached = time[length(time) - 1]
if reached < 15.99e-6
  echo "Error: the calibration run stopped at $&reached s, inside its reading window"
else
  echo "error_mv = $&error_mv"
  echo "drift_uv = $&drift_uv"
  echo "dac_settle_pct = $&dac_settle_pct"
end
.endc
.include $ROOT/benches/include/read_code.spice
