// APB register block of the controller, in the reference domain.
module telsil_regs (
  input  logic       clk,
  input  logic       rst_n,

  // BUS
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       pready,

  // SETTINGS
  output logic       enable,
  output logic [1:0] mode,
  output logic       restart,          // one cycle
  output logic [3:0] phase_index,
  output logic [7:0] density,
  output logic [7:0] seed,
  output logic       seed_load,        // one cycle
  output logic [3:0] kp_shift,
  output logic [3:0] ki_shift,
  output logic [3:0] window,           // injection window, TDC LSB
  output logic       clear_lock_lost,  // one cycle
  output logic [3:0] override,         // trim, DLL code, fine, band
  output logic [4:0] band_value,
  output logic [6:0] fine_value,
  output logic [3:0] dll_coarse_value,
  output logic [7:0] dll_fine_value,
  output logic [7:0] trim_value,

  // READ-BACK
  input  logic [7:0] status,
  input  logic       injection_on,
  input  logic       locked,
  input  logic [2:0] step,
  input  logic [4:0] band,
  input  logic [6:0] fine,
  input  logic [3:0] dll_coarse,
  input  logic [7:0] dll_fine,
  input  logic [7:0] trim,
  input  logic [7:0] loop_gain,        // averaged gain-step cycles
  input  logic [7:0] kp_set            // gain_fallback, Kp mantissa, Kp shift
);

  localparam logic [3:0] CONTROL    = 4'h0;
  localparam logic [3:0] PHASE      = 4'h1;
  localparam logic [3:0] DENSITY    = 4'h2;
  localparam logic [3:0] SEED       = 4'h3;
  localparam logic [3:0] GAIN       = 4'h4;
  localparam logic [3:0] WINDOW     = 4'h5;
  localparam logic [3:0] STATUS     = 4'h6;
  localparam logic [3:0] STEP       = 4'h7;
  localparam logic [3:0] BAND       = 4'h8;
  localparam logic [3:0] FINE       = 4'h9;
  localparam logic [3:0] DLL_COARSE = 4'ha;
  localparam logic [3:0] DLL_FINE   = 4'hb;
  localparam logic [3:0] TRIM       = 4'hc;
  localparam logic [3:0] OVERRIDE   = 4'hd;
  localparam logic [3:0] LOOP_GAIN  = 4'he;
  localparam logic [3:0] KP_SET     = 4'hf;

  logic write;

  assign write  = psel && penable && pwrite;
  assign pready = 1'b1;

  // WRITES
  // Values that would leave the controller undefined (a mode above 3, a
  // phase above 9, a zero density or window) are dropped and the field keeps
  // its value.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable           <= 1'b1;
      mode             <= 2'd0;
      restart          <= 1'b0;
      phase_index      <= 4'd0;
      density          <= 8'd51;
      seed             <= 8'd1;
      seed_load        <= 1'b0;
      kp_shift         <= 4'd3;
      ki_shift         <= 4'd8;
      window           <= 4'd2;
      clear_lock_lost  <= 1'b0;
      override         <= '0;
      band_value       <= 5'd16;
      fine_value       <= 7'd64;
      dll_coarse_value <= 4'd8;
      dll_fine_value   <= 8'd128;
      trim_value       <= 8'd128;
    end else begin
      restart         <= write && paddr == CONTROL && pwdata[4];
      seed_load       <= write && paddr == SEED;
      clear_lock_lost <= write && paddr == STATUS && pwdata[7];

      if (write)
        case (paddr)
          CONTROL: begin
            enable <= pwdata[0];
            if (pwdata[3:1] <= 3'd3)
              mode <= pwdata[2:1];
          end
          PHASE:
            if (pwdata[3:0] <= 4'd9 && pwdata[7:4] == 4'd0)
              phase_index <= pwdata[3:0];
          DENSITY:
            if (pwdata != 8'd0)
              density <= pwdata;
          SEED:
            seed <= pwdata;
          GAIN: begin
            kp_shift <= pwdata[3:0];
            ki_shift <= pwdata[7:4];
          end
          WINDOW:
            if (pwdata[3:0] != 4'd0)
              window <= pwdata[3:0];
          BAND:       band_value       <= pwdata[4:0];
          FINE:       fine_value       <= pwdata[6:0];
          DLL_COARSE: dll_coarse_value <= pwdata[3:0];
          DLL_FINE:   dll_fine_value   <= pwdata;
          TRIM:       trim_value       <= pwdata;
          OVERRIDE:   override         <= pwdata[3:0];
          default: ;
        endcase
    end
  end

  // READS
  always_comb begin
    case (paddr)
      CONTROL:    prdata = {4'd0, 1'b0, mode, enable};
      PHASE:      prdata = {4'd0, phase_index};
      DENSITY:    prdata = density;
      SEED:       prdata = seed;
      GAIN:       prdata = {ki_shift, kp_shift};
      WINDOW:     prdata = {4'd0, window};
      STATUS:     prdata = status;
      STEP:       prdata = {3'd0, locked, injection_on, step};
      BAND:       prdata = {3'd0, band};
      FINE:       prdata = {1'b0, fine};
      DLL_COARSE: prdata = {4'd0, dll_coarse};
      DLL_FINE:   prdata = dll_fine;
      TRIM:       prdata = trim;
      OVERRIDE:   prdata = {4'd0, override};
      LOOP_GAIN:  prdata = loop_gain;
      KP_SET:     prdata = kp_set;
      default:    prdata = 8'd0;
    endcase
  end

endmodule
