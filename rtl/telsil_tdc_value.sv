// Signed mid-rise phase error from the PFD's thermometer code and lead arbiter.
module telsil_tdc_value (
  input  logic              clk,
  input  logic              rst_n,
  input  logic [7:0]        therm,
  input  logic              lead,
  output logic signed [5:0] value,      // half TDC LSB, positive when ref leads
  output logic              saturated,
  output logic              valid        // value read from a real falling edge
);

  // FALLING-EDGE CAPTURE
  // The PFD code settles 2 ns after the later edge, so it is read half a
  // reference cycle later, into its own register.
  logic [7:0] therm_fall;
  logic       lead_fall;
  logic       fall_seen;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      therm_fall <= '0;
      lead_fall  <= 1'b0;
      fall_seen  <= 1'b0;
    end else begin
      therm_fall <= therm;
      lead_fall  <= lead;
      fall_seen  <= 1'b1;
    end
  end

  // CODE TO VALUE
  // Ones are counted rather than the edge located, so a thermometer bubble
  // costs one LSB instead of a wrong code.
  logic [3:0]        count;
  logic signed [5:0] magnitude;

  always_comb begin
    count = '0;
    for (int i = 0; i < 8; i++)
      count = count + 4'(therm_fall[i]);
    magnitude = signed'({1'b0, count, 1'b1});
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      value     <= '0;
      saturated <= 1'b0;
      valid     <= 1'b0;
    end else begin
      value     <= lead_fall ? magnitude : -magnitude;
      saturated <= &therm_fall;
      valid     <= fall_seen;
    end
  end

endmodule
