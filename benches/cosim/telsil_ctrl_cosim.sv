`timescale 1ns/1ps

// d_cosim top of the whole controller, set up by module parameters.
module telsil_ctrl_cosim #(
  parameter int START                    = 0,        // 0 cold start, 1 run mode, 2 calibrate, 3 run mode injecting
  parameter int BAND                     = 16,
  parameter int INTEGRAL                 = 4194304,  // integrator, fine code times 2^16
  parameter int RESIDUE                  = 0,        // sigma-delta state, 16 bits
  parameter int DLL_COARSE               = 8,
  parameter int DLL_FINE                 = 128,
  parameter int TRIM                     = 128,
  parameter int MODE                     = 0,        // 0 off, 1 single, 2 all-phase, 3 chaotic
  parameter int DENSITY                  = 51,
  parameter int SEED                     = 1,
  parameter int PHASE_INDEX              = 0,
  parameter int KP_SHIFT                 = 3,
  parameter int KI_SHIFT                 = 8,
  parameter int INJECTION_WINDOW         = 2,        // TDC LSB
  parameter int COARSE_STEP_FINE         = 170,
  parameter int GAIN_ADJUST              = 0,        // the band search's Kdco bin
  parameter int KP_MANTISSA              = 0,        // the gain step's Kp, 1 + KP_MANTISSA/8
  parameter int KP_SET_SHIFT             = 3,        // over 2^KP_SET_SHIFT
  parameter int LOG                      = 0         // writes ctrl_<LOG>.log when not 0
) (
  input  wire [18:0] din,
  // The Icarus shim keeps one 32-bit word a port, so the 45-bit output is
  // split in two. Node lists in the deck are the same as for one vector.
  output wire [12:0] dout_high,   // dout[44:32]
  output wire [31:0] dout_low     // dout[31:0]
);

  // INPUT MAP
  wire [7:0] therm     = din[7:0];
  wire       lead      = din[8];
  wire       early     = din[9];
  wire       guard     = din[10];
  wire       rst_n     = din[11];
  wire       ref_clock = din[12];
  wire       div_clock = din[13];
  wire [4:0] div_state = din[18:14];

  // RESET
  // The controller's reset is held high until 10 ps and low from 10 to
  // 50 ps, so every flip-flop sees a falling edge whatever rst_n does at
  // time zero. The presetting starts then write the state directly, so the
  // first reference edge already runs the chosen step, and rst_n from the
  // deck is not used.
  reg  boot_high = 1'b1;
  reg  boot_reset_n = 1'b1;
  wire ctrl_reset_n = boot_high || (boot_reset_n && (START != 0 || rst_n));

  initial begin
    #0.01 boot_high = 1'b0;
    boot_reset_n = 1'b0;
    #0.04 boot_reset_n = 1'b1;
  end

  // REGISTER WRITES
  // A cold start sets the registers over the bus once reset has passed the
  // controller's synchronizer. The presetting starts leave the bus idle.
  localparam int WRITES = 6;

  logic [7:0] write_address [WRITES];
  logic [7:0] write_data [WRITES];

  initial begin
    write_address[0] = 8'h1;  write_data[0] = 8'(PHASE_INDEX);
    write_address[1] = 8'h2;  write_data[1] = 8'(DENSITY);
    write_address[2] = 8'h3;  write_data[2] = 8'(SEED);
    write_address[3] = 8'h4;  write_data[3] = {4'(KI_SHIFT), 4'(KP_SHIFT)};
    write_address[4] = 8'h5;  write_data[4] = 8'(INJECTION_WINDOW);
    write_address[5] = 8'h0;  write_data[5] = {5'd0, 2'(MODE), 1'b1};
  end

  reg       psel = 1'b0;
  reg       penable = 1'b0;
  reg [3:0] paddr = 4'd0;
  reg [7:0] pwdata = 8'd0;
  reg [3:0] reset_wait = 4'd0;
  reg [3:0] write_index = 4'd0;

  always @(posedge ref_clock or negedge ctrl_reset_n) begin
    if (!ctrl_reset_n) begin
      psel        <= 1'b0;
      penable     <= 1'b0;
      reset_wait  <= 4'd0;
      write_index <= 4'd0;
    end else if (START == 0) begin
      if (reset_wait != 4'd4)
        reset_wait <= reset_wait + 4'd1;
      else if (write_index < 4'(WRITES)) begin
        if (!psel) begin
          psel   <= 1'b1;
          paddr  <= write_address[write_index][3:0];
          pwdata <= write_data[write_index];
        end else if (!penable)
          penable <= 1'b1;
        else begin
          psel        <= 1'b0;
          penable     <= 1'b0;
          write_index <= write_index + 4'd1;
        end
      end
    end
  end

  // CONTROLLER
  wire [44:0] dout;
  wire [7:0]  prdata;
  wire        pready;

  telsil_ctrl ctrl (
    .clk          (ref_clock),
    .rst_n        (ctrl_reset_n),
    .therm        (therm),
    .lead         (lead),
    .early        (early),
    .guard        (guard),
    .div_clock    (div_clock),
    .div_state    (div_state),
    .psel         (psel),
    .penable      (penable),
    .pwrite       (1'b1),
    .paddr        (paddr),
    .pwdata       (pwdata),
    .prdata       (prdata),
    .pready       (pready),
    .dco_fine     (dout[6:0]),
    .dco_band     (dout[11:7]),
    .dll_coarse   (dout[15:12]),
    .dll_fine     (dout[23:16]),
    .mask         (dout[33:24]),
    .trim         (dout[41:34]),
    .div_rst      (dout[42]),
    .dco_en       (dout[43]),
    .bias_en      (dout[44]),
    .dll_lock     (),
    .band_done    (),
    .pll_lock     (),
    .cal_done     (),
    .cal_fail     (),
    .lock_lost    (),
    .injection_on (),
    .locked       ()
  );

  assign dout_high = dout[44:32];
  assign dout_low  = dout[31:0];

  // STATE PRESET
  initial if (START != 0) begin
    #0.1;
    ctrl.reset_sync = 2'b11;

    ctrl.registers.enable      = 1'b1;
    ctrl.registers.mode        = 2'(MODE);
    ctrl.registers.phase_index = 4'(PHASE_INDEX);
    ctrl.registers.density     = 8'(DENSITY);
    ctrl.registers.seed        = 8'(SEED);
    ctrl.registers.kp_shift    = 4'(KP_SHIFT);
    ctrl.registers.ki_shift    = 4'(KI_SHIFT);
    ctrl.registers.window      = 4'(INJECTION_WINDOW);

    ctrl.code.lfsr = {8'(SEED), ~8'(SEED)};
    for (int k = 0; k < 10; k++)
      ctrl.code.state[k] = 16'((k + 1) * 16'h9e37) ^ {8'(SEED), 8'(SEED)};

    ctrl.filter.integral = 23'(INTEGRAL);
    ctrl.filter.residue  = 16'(RESIDUE);
    ctrl.filter.fine     = 7'(INTEGRAL >> 16);
    ctrl.filter_load     = 1'b0;

    ctrl.band             = 5'(BAND);
    ctrl.dll.coarse       = 4'(DLL_COARSE);
    ctrl.dll.fine         = 8'(DLL_FINE);
    ctrl.dll.locked       = 1'b1;
    ctrl.coarse_step_fine = 8'(COARSE_STEP_FINE);
    ctrl.gain_adjust      = 3'(GAIN_ADJUST);
    ctrl.gain_measured    = 1'b1;
    ctrl.gain.fallback    = 1'b0;
    ctrl.gain.mantissa    = 3'(KP_MANTISSA);
    ctrl.gain.shift       = 4'(KP_SET_SHIFT);
    ctrl.calibration.trim = 8'(TRIM);

    ctrl.bias_en   = 1'b1;
    ctrl.dco_en    = 1'b1;
    ctrl.div_rst   = 1'b0;
    ctrl.dll_lock  = 1'b1;
    ctrl.band_done = 1'b1;
    ctrl.pll_lock  = 1'b1;

    if (START == 1 || START == 3) begin
      ctrl.step         = ctrl.STEP_RUN;
      ctrl.cal_done     = 1'b1;
      ctrl.injection_on = (START == 3);
    end else begin
      ctrl.step                  = ctrl.STEP_CALIBRATE;
      ctrl.injection_on          = 1'b1;
      ctrl.calibration.phase     = ctrl.calibration.FIRST;
      ctrl.calibration.step      = 6'(ctrl.calibration.COARSE_STEP);
    end
  end

  // LOG
  integer log_file = 0;

  initial if (LOG != 0) begin
    log_file = $fopen($sformatf("ctrl_%0d.log", LOG), "w");
    $fdisplay(log_file, "time_ns tdc saturated integral fine band dll_coarse dll_fine trim mask step injection");
  end

  // Each line is written 1 ps after the reference edge, once the edge's
  // register updates have settled.
  always @(posedge ref_clock)
    if (log_file != 0) begin
      #0.001;
      $fdisplay(log_file, "%0.3f %0d %0d %0.6f %0d %0d %0d %0d %0d %b %0d %0d",
               $realtime, ctrl.tdc_value, ctrl.tdc_saturated,
               ctrl.filter.integral / 65536.0, ctrl.dco_fine, ctrl.dco_band,
               ctrl.dll_coarse, ctrl.dll_fine, ctrl.trim, ctrl.mask, ctrl.step,
               ctrl.injection_on);
    end

endmodule
