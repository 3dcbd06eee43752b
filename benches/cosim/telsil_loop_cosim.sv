`timescale 1ns/1ps

// d_cosim top of the run-mode loop logic, set up by module parameters.
module telsil_loop_cosim #(
  parameter int PRESET_BAND              = 16,
  parameter int PRESET_FINE              = 64,   // integer code, the integrator starts there
  parameter int PRESET_COARSE            = 8,
  parameter int PRESET_DLL_FINE          = 128,
  parameter int COARSE_STEP_FINE         = 170,
  parameter int PRESET_TRIM              = 128,
  parameter int MODE                     = 0,    // 0 off, 1 single, 2 all-phase, 3 chaotic
  parameter int DENSITY                  = 51,
  parameter int SEED                     = 1,
  parameter int PHASE_INDEX              = 0,
  parameter int KP_SHIFT                 = 3,
  parameter int KI_SHIFT                 = 8,
  parameter int HOLD                     = 0,
  parameter int BOOT_LOAD                = 0     // 1: presets loaded by local pulses before 1 ns
) (
  input  wire [12:0] din,
  // The Icarus shim keeps one 32-bit word a port, so the 42-bit output is
  // split in two. Node lists in the deck are the same as for one vector.
  output wire [9:0]  dout_high,   // dout[41:32]
  output wire [31:0] dout_low     // dout[31:0]
);

  // INPUT MAP
  wire [7:0] therm = din[7:0];
  wire       lead  = din[8];
  wire       early = din[9];
  wire       guard = din[10];
  wire       rst_n = din[11];
  wire       ref_clock = din[12];

  // PRESET LOADING
  // With BOOT_LOAD = 0 the loop leaves its own reset at the first reference
  // edge seen with rst_n low and then loads the presets on every edge until
  // rst_n rises, so rst_n must stay low for at least six reference cycles.
  // With BOOT_LOAD = 1 four local clock pulses in the first nanosecond load
  // the presets, so a transistor run starts in run mode at its first
  // reference edge and rst_n is not used.
  reg       armed = 1'b0;
  reg [1:0] load_sync = 2'b11;
  reg       boot_clock = 1'b0;
  reg       boot_reset_n = (BOOT_LOAD == 0);
  reg       boot_load = (BOOT_LOAD != 0);

  always @(posedge ref_clock) begin
    armed     <= armed | ~rst_n;
    load_sync <= {load_sync[0], ~rst_n};
  end

  initial if (BOOT_LOAD != 0) begin
    #0.05 boot_reset_n = 1'b1;
    repeat (4) begin
      #0.1 boot_clock = 1'b1;
      #0.1 boot_clock = 1'b0;
    end
    #0.05 boot_load = 1'b0;
  end

  wire loop_clock   = (BOOT_LOAD != 0) ? (ref_clock | boot_clock) : ref_clock;
  wire loop_reset_n = (BOOT_LOAD != 0) ? boot_reset_n : (rst_n | armed);
  wire loop_load    = (BOOT_LOAD != 0) ? boot_load : load_sync[1];

  // LOOP
  wire [41:0] dout;

  telsil_loop loop (
    .clk              (loop_clock),
    .rst_n            (loop_reset_n),
    .therm            (therm),
    .lead             (lead),
    .early            (early),
    .guard            (guard),
    .load             (loop_load),
    .hold             (HOLD != 0),
    .mode             (2'(MODE)),
    .density          (8'(DENSITY)),
    .seed             (8'(SEED)),
    .phase_index      (4'(PHASE_INDEX)),
    .kp_shift         (4'(KP_SHIFT)),
    .ki_shift         (4'(KI_SHIFT)),
    .preset_band      (5'(PRESET_BAND)),
    .preset_fine      ({7'(PRESET_FINE), 8'd0}),
    .preset_coarse    (4'(PRESET_COARSE)),
    .preset_dll_fine  (8'(PRESET_DLL_FINE)),
    .coarse_step_fine (8'(COARSE_STEP_FINE)),
    .preset_trim      (8'(PRESET_TRIM)),
    .dco_band         (dout[11:7]),
    .dco_fine         (dout[6:0]),
    .dll_coarse       (dout[15:12]),
    .dll_fine         (dout[23:16]),
    .mask             (dout[33:24]),
    .trim             (dout[41:34]),
    .tdc_saturated    ()
  );

  assign dout_high = dout[41:32];
  assign dout_low  = dout[31:0];

endmodule
