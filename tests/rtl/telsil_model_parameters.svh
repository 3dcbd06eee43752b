// Loop model parameters, ps and Hz, as in the behavioural model's defaults.
localparam real F0              = 1.0e9;
localparam real BAND_REF        = 16.0;
localparam real FINE_REF        = 64.0;
localparam real KBAND           = 12.0e6;
localparam real KDCO            = 1.0e6;
localparam real FINE_SIGN       = 1.0;
localparam real ZERO_PHASE      = 0.25;
localparam real DIVIDER_DELAY   = 100.0;
localparam real TDC_LSB         = 35.0;
localparam real TDC_DELAY       = 1000.0;
localparam real ARBITER_DELAY   = 100.0;
localparam real FLOP_DELAY      = 150.0;
localparam real DLL_DELAY_MIN   = 16000.0;
localparam real DLL_COARSE_STEP = 800.0;
localparam real DLL_FINE_STEP   = 10.0;
localparam real TAP0_DELAY      = 100.0;
localparam real PULSE_DELAY     = 300.0;
localparam real TRIM_LSB        = 8.0;
localparam real PULSE_WIDTH     = 120.0;
localparam real LOGIC_DELAY     = 500.0;
localparam int  PULL_POINTS     = 3;
localparam bit  FINE_SPEEDS_UP  = 1'b1;
localparam bit  FINE_GROWS      = 1'b1;

function automatic real tap_error(input int k);
  return 0.0;
endfunction

function automatic real path_delay(input int k);
  return 150.0;
endfunction

function automatic real pull_offset(input int k);
  case (k)
    0: return -500.0;
    1: return 0.0;
    default: return 500.0;
  endcase
endfunction

function automatic real pull_shift(input int k);
  case (k)
    0: return 150.0;
    1: return 0.0;
    default: return -150.0;
  endcase
endfunction
