// Model frequency probe
`timescale 1ns / 1fs

module model_frequency_tb;

  parameter real F0_MHZ = 470.0;
  parameter real A1 = 0.5;
  parameter real A2 = -0.04;
  parameter real KV = 0.1;
  parameter real M0 = 0.1;
  parameter real M1 = 0.03;
  parameter real V0 = 0.9;
  parameter real VS = 0.5;
  parameter real KM = 0.5;
  parameter real KD = 0.0;
  parameter real M2 = 0.0;

  logic en = 1'b0;
  logic [3:0] code = '0;
  real vctrl = 0.9;
  real vdd = 1.8;
  logic div;
  integer edges = 0;
  integer band;
  real fraction, supply;

  plavix_vco_model #(
    .F0_MHZ(F0_MHZ), .A1(A1), .A2(A2), .KV(KV), .M0(M0), .M1(M1), .V0(V0), .VS(VS),
    .KM(KM), .KD(KD), .M2(M2)
  ) vco (.en(en), .hold(1'b0), .code(code), .vctrl(vctrl), .vdd(vdd), .div(div));

  always @(posedge div) edges++;

  // Count div over 10 us at each point of the +points list
  initial begin
    string path;
    integer file;
    if (!$value$plusargs("points=%s", path)) $fatal(1, "no +points file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    while ($fscanf(file, "%d %f %f", band, fraction, supply) == 3) begin
      en = 1'b0;
      code = band;
      vdd = supply;
      vctrl = fraction * supply;
      #100 en = 1'b1;
      #1000 edges = 0;
      #10000 $display("point code=%0d vctrl_frac=%0.3f vdd=%0.3f div_mhz=%0.6f", band, fraction, supply,
                      edges / 10.0);
    end
    $finish;
  end

endmodule
