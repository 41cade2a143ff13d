`timescale 1ns / 1ns

// when ngspice rejects a time point after the logic has run to it, the
// cosimulation shim reports a time reversal, and the run is refused, if the
// step back exceeds one tick of the simulation's precision. a fast VIN slew
// during the search gave steps back of 0.16 to 0.55 ns, so both modules keep
// a precision of 1 ns, far finer than the 2 MHz logic needs

// both vectors follow the pin order of the d_cosim instance in
// benches/include/logic.spice, most significant bit first
module pheldo_ctrl_cosim (
  input  wire [7:0]  pins_in,
  output wire [10:0] pins_out
);

  wire       bias_en, hold, strobe, equalize, done;
  wire [5:0] code;

  pheldo_ctrl core (
    .clk       (pins_in[7]),
    .rst_n     (pins_in[6]),
    .en        (pins_in[5]),
    .pd        (pins_in[4]),
    .skip      (pins_in[3]),
    .cmp       (pins_in[2]),
    .vin_ok    (pins_in[1]),
    .dvdd_lost (pins_in[0]),
    .bias_en   (bias_en),
    .hold      (hold),
    .strobe    (strobe),
    .equalize  (equalize),
    .code      (code),
    .done      (done)
  );

  // bridge outputs read 0 in the operating point and until the first event,
  // so hold, equalize and code[5] leave inverted and pass a kit inverter
  assign pins_out = {bias_en, !hold, strobe, !equalize, !code[5], code[4:0], done};

endmodule
