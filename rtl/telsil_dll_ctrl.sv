// Filtered run-mode tracking of the DLL delay code.
module telsil_dll_ctrl #(
  parameter bit FINE_GROWS_DELAY = 1'b0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       early,
  input  logic       guard,
  input  logic       load,
  input  logic [3:0] preset_coarse,
  input  logic [7:0] preset_fine,
  input  logic [7:0] coarse_step_fine,  // fine codes in one coarse step
  output logic [3:0] coarse,
  output logic [7:0] fine
);

  localparam int WINDOW      = 32;
  localparam int THRESHOLD   = 16;
  localparam int RAIL_MARGIN = 16;
  localparam int COUNT_BITS  = $clog2(WINDOW);

  // FALLING-EDGE CAPTURE
  logic early_fall;
  logic guard_fall;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      early_fall <= 1'b0;
      guard_fall <= 1'b1;
    end else begin
      early_fall <= early;
      guard_fall <= guard;
    end
  end

  // DECISION WINDOW
  // A window of 32 decisions must lean at least 24 to 8 one way before
  // the code moves, so the arbiter's bang-bang dither never reaches the taps.
  logic                     grow;
  logic [COUNT_BITS-1:0]    count;
  logic signed [7:0]        sum;
  logic signed [7:0]        sum_next;
  logic                     window_end;
  logic                     move;

  always_comb begin
    grow       = early_fall || !guard_fall;
    sum_next   = grow ? sum + 8'sd1 : sum - 8'sd1;
    window_end = (count == COUNT_BITS'(WINDOW - 1));
    move       = window_end && (sum_next >= THRESHOLD || sum_next <= -THRESHOLD);
  end

  // CODE STEP AND COARSE HOP
  // Coarse is taken to have the same sense as fine. A hop moves coarse
  // toward the rail that fine is nearing and moves fine back by one coarse
  // step, so the delay stays put.
  logic              code_up;
  logic signed [9:0] target;
  logic [3:0]        coarse_next;
  logic [7:0]        fine_next;

  always_comb begin
    code_up     = ((sum_next > 0) == FINE_GROWS_DELAY);
    target      = code_up ? 10'(fine) + 10'sd1 : 10'(fine) - 10'sd1;
    coarse_next = coarse;
    if (code_up && target >= 10'sd256 - RAIL_MARGIN && coarse != 4'd15) begin
      coarse_next = coarse + 4'd1;
      target      = target - 10'(coarse_step_fine);
    end else if (!code_up && target < RAIL_MARGIN && coarse != 4'd0) begin
      coarse_next = coarse - 4'd1;
      target      = target + 10'(coarse_step_fine);
    end
  end

  assign fine_next = (target < 0) ? 8'd0 : (target > 10'sd255) ? 8'd255 : 8'(target);

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count  <= '0;
      sum    <= '0;
      coarse <= 4'd0;
      fine   <= 8'd128;
    end else if (load) begin
      count  <= '0;
      sum    <= '0;
      coarse <= preset_coarse;
      fine   <= preset_fine;
    end else begin
      count <= count + 1'b1;
      sum   <= window_end ? 8'sd0 : sum_next;
      if (move) begin
        coarse <= coarse_next;
        fine   <= fine_next;
      end
    end
  end

endmodule
