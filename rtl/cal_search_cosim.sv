// Co-simulation wrapper of the calibration search
`timescale 1ns / 1ps

// One input vector and one output vector keep the d_cosim port order fixed
module cal_search_cosim (
    input  logic [14:0] pins_in,
    output logic [7:0]  pins_out
);

  cal_search search (
      .clk      (pins_in[14]),
      .rst_n    (pins_in[13]),
      .en       (pins_in[12]),
      .sel      (pins_in[11]),
      .pcen     (pins_in[10]),
      .hold     (pins_in[9]),
      .load     (pins_in[8]),
      .code_in  (pins_in[7:2]),
      .cmp_a    (pins_in[1]),
      .cmp_b    (pins_in[0]),
      .code     (pins_out[7:2]),
      .strobe_en(pins_out[1]),
      .done     (pins_out[0])
  );

endmodule
