// Co-simulation wrapper of the calibration search
`timescale 1ns / 1ps

// One input vector and one output vector keep the d_cosim port order fixed.
// The comparator outputs arrive through kit inverters, and the code, strobe and done leave through
// them, so both vectors carry inverted levels there.
module cal_search_cosim (
    input  logic [14:0] pins_in,
    output logic [10:0] pins_out
);

  logic [10:0] outputs;

  cal_search search (
      .clk      (pins_in[14]),
      .rst_n    (pins_in[13]),
      .en       (pins_in[12]),
      .sel      (pins_in[11]),
      .pcen     (pins_in[10]),
      .hold     (pins_in[9]),
      .load     (pins_in[8]),
      .code_in  (pins_in[7:2]),
      .cmp_a    (~pins_in[1]),
      .cmp_b    (~pins_in[0]),
      .code     (outputs[10:5]),
      .strobe_en(outputs[4]),
      .done     (outputs[3]),
      .run_a    (outputs[2]),
      .run_b    (outputs[1]),
      .ready    (outputs[0])
  );

  // Invert the outputs for the boundary inverters
  assign pins_out = ~outputs;

endmodule
