// Run-mode loop logic: TDC value, PI filter, DLL tracking and injection code.
module telsil_loop #(
  parameter bit FINE_SPEEDS_UP_WITH_CODE = 1'b0,
  parameter bit FINE_GROWS_DELAY         = 1'b1
) (
  input  logic        clk,
  input  logic        rst_n,

  // ANALOG DETECTORS
  input  logic [7:0]  therm,
  input  logic        lead,
  input  logic        early,
  input  logic        guard,

  // SETTINGS
  input  logic        load,
  input  logic        hold,
  input  logic [1:0]  mode,
  input  logic [7:0]  density,
  input  logic [7:0]  seed,
  input  logic [3:0]  phase_index,
  input  logic [3:0]  kp_shift,
  input  logic [3:0]  ki_shift,
  input  logic [4:0]  preset_band,
  input  logic [14:0] preset_fine,       // 8 fractional bits
  input  logic [3:0]  preset_coarse,
  input  logic [7:0]  preset_dll_fine,
  input  logic [7:0]  coarse_step_fine,
  input  logic [7:0]  preset_trim,

  // CODES
  output logic [4:0]  dco_band,
  output logic [6:0]  dco_fine,
  output logic [3:0]  dll_coarse,
  output logic [7:0]  dll_fine,
  output logic [9:0]  mask,
  output logic [7:0]  trim,
  output logic        tdc_saturated
);

  // RESET SYNCHRONIZER
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // PLL PATH
  logic signed [5:0] tdc_value;

  telsil_tdc_value tdc (
    .clk       (clk),
    .rst_n     (reset_n),
    .therm     (therm),
    .lead      (lead),
    .value     (tdc_value),
    .saturated (tdc_saturated),
    .valid     ()
  );

  telsil_pi_filter #(
    .FINE_SPEEDS_UP_WITH_CODE (FINE_SPEEDS_UP_WITH_CODE)
  ) filter (
    .clk      (clk),
    .rst_n    (reset_n),
    .value    (tdc_value),
    .mantissa (3'd0),
    .kp_shift (kp_shift),
    .ki_shift (ki_shift),
    .hold     (hold),
    .proportional_off (1'b0),
    .offset   ('0),
    .load     (load),
    .preset   (preset_fine),
    .hop      (1'b0),
    .hop_step ('0),
    .fine     (dco_fine)
  );

  // DLL PATH
  telsil_dll_ctrl #(
    .FINE_GROWS_DELAY (FINE_GROWS_DELAY)
  ) dll (
    .clk              (clk),
    .rst_n            (reset_n),
    .early            (early),
    .guard            (guard),
    .load             (load),
    .search           (1'b0),
    .preset_coarse    (preset_coarse),
    .preset_fine      (preset_dll_fine),
    .coarse_step_fine (coarse_step_fine),
    .coarse           (dll_coarse),
    .fine             (dll_fine),
    .searching        (),
    .locked           (),
    .lost             (),
    .measured_step    (),
    .step_measured    ()
  );

  // INJECTION
  telsil_code_gen code (
    .clk         (clk),
    .rst_n       (reset_n),
    .load        (load),
    .skip        (1'b0),
    .mode        (mode),
    .density     (density),
    .seed        (seed),
    .phase_index (phase_index),
    .mask        (mask)
  );

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      dco_band <= 5'd16;
      trim     <= 8'd128;
    end else if (load) begin
      dco_band <= preset_band;
      trim     <= preset_trim;
    end
  end

endmodule
