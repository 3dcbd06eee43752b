// Injection mask for each reference cycle in the four run modes.
module telsil_code_gen (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       skip,         // drops the lowest enabled phase for one cycle
  input  logic [1:0] mode,         // 0 off, 1 single, 2 all-phase, 3 chaotic
  input  logic [7:0] density,      // chaotic share of enabled phases, /256
  input  logic [7:0] seed,
  input  logic [3:0] phase_index,
  output logic [9:0] mask
);

  localparam logic [1:0] MODE_OFF     = 2'd0;
  localparam logic [1:0] MODE_SINGLE  = 2'd1;
  localparam logic [1:0] MODE_ALL     = 2'd2;
  localparam logic [1:0] MODE_CHAOTIC = 2'd3;

  localparam int PHASES = 10;

  // CHAOTIC MAPS
  // Each phase has its own 16-bit Bernoulli shift x -> 17x mod 1. In fixed
  // point the low bits of such a map run in short cycles, so an LFSR is
  // XORed into the two low bits of every state each cycle, and the map
  // carries that fresh noise up to the decision bits.
  logic [15:0] state [PHASES];
  logic [15:0] lfsr;
  logic        lfsr_feedback;

  assign lfsr_feedback = lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10];

  function automatic logic [15:0] seed_state(input int phase, input logic [7:0] seed_value);
    return 16'((phase + 1) * 16'h9e37) ^ {seed_value, seed_value};
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lfsr <= 16'hff00;
      for (int k = 0; k < PHASES; k++)
        state[k] <= seed_state(k, 8'd0);
    end else if (load) begin
      lfsr <= {seed, ~seed};
      for (int k = 0; k < PHASES; k++)
        state[k] <= seed_state(k, seed);
    end else if (mode == MODE_CHAOTIC) begin
      lfsr <= {lfsr[14:0], lfsr_feedback};
      for (int k = 0; k < PHASES; k++)
        state[k] <= (state[k] + {state[k][11:0], 4'd0})
                    ^ {14'd0, lfsr[(3 * k + 1) % 16], lfsr[(3 * k) % 16]};
    end
  end

  // MASK REGISTER
  logic [9:0] chaotic_mask;
  logic [9:0] mask_next;

  for (genvar k = 0; k < PHASES; k++) begin : decision
    assign chaotic_mask[k] = (state[k][15:8] < density);
  end

  always_comb begin
    mask_next = '0;
    case (mode)
      MODE_SINGLE:
        for (int k = 0; k < PHASES; k++)
          mask_next[k] = (phase_index == 4'(k));
      MODE_ALL:
        mask_next = '1;
      MODE_CHAOTIC:
        mask_next = chaotic_mask;
      MODE_OFF:
        mask_next = '0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      mask <= '0;
    else if (load)
      mask <= '0;
    else if (skip)
      mask <= mask_next & (mask_next - 10'd1);
    else
      mask <= mask_next;
  end

endmodule
