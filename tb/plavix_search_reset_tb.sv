// Band search reset test
`timescale 1ns / 1fs

module plavix_search_reset_tb;

  localparam real CLK_PERIOD_NS = 31.25;

  // Inputs driven before reset; div never moves, so it gives no edge at all
  logic clk = 1'b0;
  logic rst_n;
  logic start = 1'b0;
  logic [12:0] target = 13'd1800;
  logic div_low = 1'b0;
  logic div_high = 1'b1;
  logic div_unknown;

  logic [3:0] code [3];
  logic busy [3];
  logic done [3];
  logic range_error [3];

  plavix_search search_low (
    .clk(clk), .rst_n(rst_n), .start(start), .target(target), .div(div_low),
    .code(code[0]), .busy(busy[0]), .done(done[0]), .range_error(range_error[0])
  );

  plavix_search search_high (
    .clk(clk), .rst_n(rst_n), .start(start), .target(target), .div(div_high),
    .code(code[1]), .busy(busy[1]), .done(done[1]), .range_error(range_error[1])
  );

  plavix_search search_unknown (
    .clk(clk), .rst_n(rst_n), .start(start), .target(target), .div(div_unknown),
    .code(code[2]), .busy(busy[2]), .done(done[2]), .range_error(range_error[2])
  );

  always #(CLK_PERIOD_NS / 2.0) clk = ~clk;

  int unknown_outputs = 0;
  int unknown_div_flops = 0;

  // Count the output bits of every instance that are x or z
  task automatic count_unknown(input string moment);
    string names [3] = '{"div stopped low", "div stopped high", "div unknown"};
    logic [6:0] outputs;
    int bits;
    for (int index = 0; index < 3; index++) begin
      outputs = {code[index], busy[index], done[index], range_error[index]};
      bits = 0;
      for (int bit_index = 0; bit_index < 7; bit_index++)
        if ($isunknown(outputs[bit_index])) bits++;
      unknown_outputs += bits;
      $display("%s, %s: outputs %b, %0d unknown", names[index], moment, outputs, bits);
    end
  endtask

  // Count the divided-clock flops that are x or z, since div gives them no edge
  task automatic count_div_flops(input string moment);
    logic [18:0] flops [3];
    logic [18:0] word;
    int bits;
    flops[0] = {search_low.window_meta, search_low.window_div, search_low.window_last, search_low.window_first,
                search_low.carry_mid, search_low.carry_top, search_low.count};
    flops[1] = {search_high.window_meta, search_high.window_div, search_high.window_last, search_high.window_first,
                search_high.carry_mid, search_high.carry_top, search_high.count};
    flops[2] = {search_unknown.window_meta, search_unknown.window_div, search_unknown.window_last,
                search_unknown.window_first, search_unknown.carry_mid, search_unknown.carry_top,
                search_unknown.count};
    for (int index = 0; index < 3; index++) begin
      word = flops[index];
      bits = 0;
      for (int bit_index = 0; bit_index < 19; bit_index++)
        if ($isunknown(word[bit_index])) bits++;
      unknown_div_flops += bits;
      $display("instance %0d, %s: div-domain flops %b, %0d unknown", index, moment, word, bits);
    end
  endtask

  initial begin
    // Assert reset between clock edges, from an unknown level
    // The outputs are read before the next clock edge, so a reset that waits for a clock shows up.
    #20 rst_n = 1'b0;
    #1 count_unknown("after reset");
    count_div_flops("after reset");

    // Release and run with div still idle
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (64) @(negedge clk);
    count_unknown("after release");
    count_div_flops("after release");

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("unknown_div_flops = %0d", unknown_div_flops);
    $finish;
  end

endmodule
