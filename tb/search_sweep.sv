// Band search over a list of targets
`timescale 1ns / 1fs

module search_sweep;

  // Model parameters, set by the fit for one corner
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
  parameter real VDD = 1.8;
  parameter int LIMIT_CYCLES = 4000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  logic en = 1'b1;
  logic [12:0] target = '0;
  logic [3:0] code;
  logic div, busy, done, range_error;
  real vdd = VDD;
  real vctrl = VDD / 2.0;

  plavix_vco_model #(
    .F0_MHZ(F0_MHZ), .A1(A1), .A2(A2), .KV(KV), .M0(M0), .M1(M1), .V0(V0), .VS(VS),
    .KM(KM), .KD(KD), .M2(M2)
  ) vco (.en(en), .hold(done), .code(code), .vctrl(vctrl), .vdd(vdd), .div(div));

  plavix_search search (
    .clk(clk), .rst_n(rst_n), .start(start), .target(target), .div(div),
    .code(code), .busy(busy), .done(done), .range_error(range_error)
  );

  // 32 MHz reference
  always #15.625 clk = ~clk;

  string path;
  integer file, status, cycles;
  real target_mhz;

  initial begin
    if (!$value$plusargs("targets=%s", path)) $fatal(1, "no +targets file");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);

    // Reset with div running
    #5 rst_n = 1'b0;
    #100 rst_n = 1'b1;

    // One search a target
    while ($fscanf(file, "%f", target_mhz) == 1) begin
      @(negedge clk);
      target = $rtoi(2.0 * target_mhz + 0.5);
      start = 1'b1;
      @(negedge clk);
      start = 1'b0;
      cycles = 0;
      while (!done && cycles < LIMIT_CYCLES) begin
        @(negedge clk);
        cycles++;
      end
      if (!done) $fatal(1, "search for %0.1f MHz did not end in %0d cycles", target_mhz, LIMIT_CYCLES);
      $display("search target_mhz=%0.3f count=%0d code=%0d range_error=%0d cycles=%0d",
               target_mhz, target, code, range_error, cycles);
    end
    $fclose(file);
    $finish;
  end

endmodule
