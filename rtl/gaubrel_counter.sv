// Segment counter of the Gaubrel LDO.
//
// The counter keeps a saturating count N (0 to 127) and sets the segment code
// from the window comparator flags, which it samples on every falling edge of
// CLK. BELOW raises N by one and sets CODE = min(127, N + K), ABOVE lowers N at
// a limited rate and sets CODE = max(0, N - K), no flag sets CODE = N and both
// flags hold the code, with the kick K = max(1, N / 2) taken from N after the
// count of that edge. N falls on the first ABOVE edge of a run and then once
// per 8, 4, 2 or 1 ABOVE edges while N before the count is below 16, 32, 48 or
// higher. The code register is clocked only on an edge with a flag and on the
// edge right after one, so a frozen loop clocks just the two flag samplers.

module gaubrel_counter (
    input  logic       CLK,
    input  logic       RESET_N,
    input  logic       ABOVE,
    input  logic       BELOW,
    input  logic [6:0] PRESET,
    output logic [6:0] CODE,
    output logic       CLOCK_ENABLE
);

  localparam logic [6:0] CODE_MAX = 7'd127;

  // Preset latch
  // The kit's only flip-flop with both set and reset is dont_use, so the
  // asynchronous load of PRESET is a latch, transparent during reset, and
  // registers that reset to zero and hold N and CODE XOR-ed with it.
  // PRESET is free to change after reset.
  logic [6:0] preset_held;

  always_latch begin
    if (!RESET_N) preset_held = PRESET;
  end

  // Flag samplers, clocked every cycle
  logic above_sampled;
  logic below_sampled;

  always_ff @(negedge CLK or negedge RESET_N) begin
    if (!RESET_N) begin
      above_sampled <= 1'b0;
      below_sampled <= 1'b0;
    end else begin
      above_sampled <= ABOVE;
      below_sampled <= BELOW;
    end
  end

  // Code register clock gate
  // The gate sees the live flags while CLK is high, so the register is
  // clocked on the same falling edge that samples them. The sampled flags
  // add the one edge that returns CODE to N.
  logic clock_n;
  logic code_clock;

  assign clock_n = ~CLK;
  assign CLOCK_ENABLE = ABOVE | BELOW | above_sampled | below_sampled;

`ifdef SYNTHESIS
  sg13g2_lgcp_1 code_gate (
      .CLK (clock_n),
      .GATE(CLOCK_ENABLE),
      .GCLK(code_clock)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clock_n) enable_latched = CLOCK_ENABLE;
  end

  assign code_clock = clock_n & enable_latched;
`endif

  // Register contents
  logic [6:0] count_bits;
  logic [6:0] code_bits;
  logic [2:0] rate;
  logic [6:0] count;

  assign count = count_bits ^ preset_held;
  assign CODE  = code_bits ^ preset_held;

  // Next count
  logic up;
  logic down;
  logic hold;
  logic [2:0] rate_mask;
  logic [6:0] count_next;

  assign up   = BELOW & ~ABOVE;
  assign down = ABOVE & ~BELOW;
  assign hold = ABOVE & BELOW;

  always_comb begin
    case (count[6:4])
      3'd0:    rate_mask = 3'b111;
      3'd1:    rate_mask = 3'b011;
      3'd2:    rate_mask = 3'b001;
      default: rate_mask = 3'b000;
    endcase
  end

  always_comb begin
    count_next = count;
    if (up && count != CODE_MAX) count_next = count + 7'd1;
    if (down && (rate & rate_mask) == 3'd0 && count != 7'd0) count_next = count - 7'd1;
  end

  // Next code
  logic [6:0] kick;
  logic [7:0] kick_sum;
  logic [6:0] code_next;
  logic [2:0] rate_next;

  assign kick     = (count_next[6:1] == 6'd0) ? 7'd1 : {1'b0, count_next[6:1]};
  assign kick_sum = {1'b0, count_next} + {1'b0, kick};

  always_comb begin
    if (hold) begin
      code_next = CODE;
      rate_next = rate;
    end else if (up) begin
      code_next = kick_sum[7] ? CODE_MAX : kick_sum[6:0];
      rate_next = 3'd0;
    end else if (down) begin
      code_next = (count_next < kick) ? 7'd0 : count_next - kick;
      rate_next = rate + 3'd1;
    end else begin
      code_next = count_next;
      rate_next = 3'd0;
    end
  end

  // Code register
  always_ff @(posedge code_clock or negedge RESET_N) begin
    if (!RESET_N) begin
      count_bits <= 7'd0;
      code_bits  <= 7'd0;
      rate       <= 3'd0;
    end else begin
      count_bits <= count_next ^ preset_held;
      code_bits  <= code_next ^ preset_held;
      rate       <= rate_next;
    end
  end

endmodule
