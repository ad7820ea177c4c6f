// d_cosim wrapper of gaubrel_counter: vlnggen reorders ports, so one vector each way
// in = {PRESET[6:0], BELOW, ABOVE, RESET_N, CLK}, out = {CLOCK_ENABLE, CODE[6:0]}

module gaubrel_cosim (
    input  logic [10:0] in,
    output logic [7:0]  out
);

  gaubrel_counter counter (
      .CLK         (in[0]),
      .RESET_N     (in[1]),
      .ABOVE       (in[2]),
      .BELOW       (in[3]),
      .PRESET      (in[10:4]),
      .CODE        (out[6:0]),
      .CLOCK_ENABLE(out[7])
  );

endmodule
