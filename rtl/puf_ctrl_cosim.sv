// puf_ctrl with its ports packed for d_cosim
// The generated model lists ports by width class (up to 8, 16, 32 and 64 bits)
// whatever their order here, and the ngspice shim moves bits with 32-bit
// shifts. So no vector is wider than 32 bits, and the two vectors of each
// direction fall in different classes. The first bit of each vector on the
// A-device line is its msb.

`timescale 1ns / 1ps

module puf_ctrl_cosim (
    input  logic [11:0] control,    // clk rst_n start osc q1 q2 n_min[2:0] n_max[2:0]
    input  logic [31:0] challenge,
    output logic [10:0] status,     // launch par done response unreliable count[5:0]
    output logic [31:0] sel
);

  logic launch, par, done, response, unreliable;
  logic [5:0] count;

  puf_ctrl ctrl (
      .clk       (control[11]),
      .rst_n     (control[10]),
      .start     (control[9]),
      .challenge (challenge),
      .n_min     (control[5:3]),
      .n_max     (control[2:0]),
      .osc       (control[8]),
      .q1        (control[7]),
      .q2        (control[6]),
      .launch    (launch),
      .sel       (sel),
      .par       (par),
      .done      (done),
      .response  (response),
      .unreliable(unreliable),
      .count     (count)
  );

  assign status = {launch, par, done, response, unreliable, count};

endmodule
