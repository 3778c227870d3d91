// Plavix VCO real-number model
`timescale 1ns / 1fs

module plavix_vco_model #(
  // Band plan, fixed by the band DAC's cell counts
  parameter real X = 0.6,
  parameter real VDD_NOMINAL = 1.8,

  // Fitted at each corner by the model bench
  parameter real F0_MHZ = 470.0,
  parameter real A1 = 0.5,
  parameter real A2 = -0.04,
  parameter real KV = 0.1,
  parameter real M0 = 0.1,
  parameter real M1 = 0.03,
  parameter real V0 = 0.9,
  parameter real VS = 0.5,
  parameter real KM = 0.5,
  parameter real KD = 0.0,
  parameter real M2 = 0.0,

  // Enable to the first divided edge: reference, DAC and tank growth
  parameter real START_NS = 60.0,

  // Bias filter: Rf Cf, and the time with en high before hold takes effect
  parameter real FILTER_TAU_S = 3.8e-6,
  parameter real HOLD_QUALIFY_NS = 1000.0
) (
  input  logic       en,
  input  logic       hold,
  input  logic [3:0] code,
  input  real        vctrl,
  input  real        vdd,
  output logic       div
);

  real f_mhz;
  real enabled_at;

  // Relative bias current of the active inductors and the tail
  function automatic real current(input real band);
    return 1.0 + X * band;
  endfunction

  // Varactor share of the tank against the inductor bias and the supply
  function automatic real depth(input real band, input real supply);
    real log_current;
    log_current = $ln(current(band));
    return (M0 + M1 * log_current + M2 * log_current * log_current) * (1.0 + KD * (supply - VDD_NOMINAL));
  endfunction

  // Middle of the C-V step, which moves with the varactor's gate bias from vdd
  function automatic real midpoint(input real supply);
    return V0 + KM * (supply - VDD_NOMINAL);
  endfunction

  // Tank capacitance relative to the fixed part
  function automatic real capacitance(input real band, input real v, input real supply);
    return 1.0 + depth(band, supply) * $tanh((midpoint(supply) - v) / VS);
  endfunction

  // Band centre at vctrl = vdd/2
  function automatic real centre_mhz(input real band, input real supply);
    real log_current;
    log_current = $ln(current(band));
    return F0_MHZ * $exp(A1 * log_current + A2 * log_current * log_current)
           * (1.0 + KV * (supply - VDD_NOMINAL));
  endfunction

  function automatic real frequency_mhz(input real band, input real v, input real supply);
    return centre_mhz(band, supply) * $sqrt(capacitance(band, supply / 2.0, supply) / capacitance(band, v, supply));
  endfunction

  // Band current through the bias filter
  // The filter acts on vq, but the model has no gate law, so the lag is taken on I itself,
  // kept as a fractional band because I = 1 + X band. Each evaluation applies the exact
  // first-order step for a code held since the one before, so the step length does not matter.
  real band_now;
  real updated_at = 0.0;

  task automatic follow_bias;
    real step_s;
    step_s = ($realtime - updated_at) * 1.0e-9;
    if (hold && en && $realtime >= enabled_at + HOLD_QUALIFY_NS)
      band_now = code + (band_now - code) * $exp(-step_s / FILTER_TAU_S);
    else
      band_now = code;
    updated_at = $realtime;
  endtask

  // Divide by 8: div toggles every four VCO periods
  // The inputs are read once a half period, so a code step takes effect at the next div edge.
  always begin
    if (!en) begin
      div = 1'b0;
      f_mhz = 0.0;
      @(posedge en);
      enabled_at = $realtime;
    end else if ($realtime < enabled_at + START_NS) begin
      div = 1'b0;
      #(enabled_at + START_NS - $realtime);
    end else begin
      follow_bias;
      f_mhz = frequency_mhz(band_now, vctrl, vdd);
      if (f_mhz > 1.0) begin
        #(4.0e3 / f_mhz);
        if (en) div = ~div;
      end else begin
        @(code, vctrl, vdd, en, hold);
      end
    end
  end

endmodule
