// Plavix band search

module plavix_search #(
  parameter int SETTLE_CYCLES = 16,
  parameter int WINDOW_CYCLES = 512,
  parameter int TIMEOUT_CYCLES = 16
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [12:0] target,
  input  logic        div,
  output logic [3:0]  code,
  output logic        busy,
  output logic        done,
  output logic        range_error
);

  typedef enum logic [2:0] {IDLE, SETTLE, WINDOW, FREEZE, DECIDE, HANDOVER} state_t;
  typedef enum logic [1:0] {BINARY, FINAL, ABOVE} pass_t;

  state_t state;
  pass_t pass;
  logic [9:0] timer;
  logic [1:0] bit_index;
  logic window;
  logic seen;
  logic timed_out;
  logic out_of_range;
  logic start_last;
  logic [12:0] goal;
  logic [12:0] measured;
  logic [12:0] final_count;

  // Divided-clock domain: window synchroniser and counter
  // Every flop here resets asynchronously, because div may be stopped during reset.
  // The window's first edge and the carries into bits 4 and 8 are registered one edge
  // ahead, so that the counter meets 312.5 MHz at ss_n40C_1v60.
  logic window_meta, window_div, window_last;
  logic window_first;
  logic carry_mid, carry_top;
  logic [12:0] count;

  always_ff @(posedge div or negedge rst_n) begin
    if (!rst_n) begin
      window_meta <= 1'b0;
      window_div <= 1'b0;
      window_last <= 1'b0;
      window_first <= 1'b0;
      carry_mid <= 1'b0;
      carry_top <= 1'b0;
      count <= '0;
    end else begin
      window_meta <= window;
      window_div <= window_meta;
      window_last <= window_div;
      window_first <= window_meta && !window_div;
      carry_mid <= window_meta && window_div && !window_first && count[3:0] == 4'hE;
      carry_top <= window_meta && window_div && !window_first && count[7:0] == 8'hFE;
      if (window_first) begin
        count <= 13'd1;
      end else begin
        if (window_div) count[3:0] <= count[3:0] + 4'd1;
        if (carry_mid) count[7:4] <= count[7:4] + 4'd1;
        if (carry_top) count[12:8] <= count[12:8] + 5'd1;
      end
    end
  end

  // Return the counter's window flag to clk
  // The count is frozen one div edge before window_last falls, so it is stable when ack drops.
  logic ack_meta, ack;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ack_meta <= 1'b0;
      ack <= 1'b0;
    end else begin
      ack_meta <= window_last;
      ack <= ack_meta;
    end
  end

  // Distance of a count from the target
  function automatic logic [12:0] distance(input logic [12:0] value, input logic [12:0] reference);
    return (value > reference) ? value - reference : reference - value;
  endfunction

  // Search sequence on clk
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      pass <= BINARY;
      timer <= '0;
      bit_index <= 2'd3;
      window <= 1'b0;
      seen <= 1'b0;
      timed_out <= 1'b0;
      out_of_range <= 1'b0;
      // A start held through reset must fall before it counts
      start_last <= 1'b1;
      goal <= '0;
      measured <= '0;
      final_count <= '0;
      code <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      range_error <= 1'b0;
    end else begin
      start_last <= start;
      case (state)
        IDLE: begin
          if (start && !start_last) begin
            state <= SETTLE;
            pass <= BINARY;
            bit_index <= 2'd3;
            code <= 4'b1000;
            goal <= target;
            timer <= '0;
            timed_out <= 1'b0;
            busy <= 1'b1;
            done <= 1'b0;
            range_error <= 1'b0;
          end
        end

        // Let the bias and the tank settle on the new code
        SETTLE: begin
          timer <= timer + 10'd1;
          if (timer == SETTLE_CYCLES - 1) begin
            state <= WINDOW;
            timer <= '0;
            window <= 1'b1;
            seen <= 1'b0;
          end
        end

        // Count div edges for the window
        WINDOW: begin
          timer <= timer + 10'd1;
          if (ack) seen <= 1'b1;
          if (timer == WINDOW_CYCLES - 1) begin
            state <= FREEZE;
            timer <= '0;
            window <= 1'b0;
          end
        end

        // Wait for the frozen count, or take 0 when div has stopped
        FREEZE: begin
          timer <= timer + 10'd1;
          if (seen && !ack) begin
            state <= DECIDE;
            measured <= count;
          end else if (timer == TIMEOUT_CYCLES - 1) begin
            state <= DECIDE;
            measured <= '0;
            timed_out <= 1'b1;
          end
        end

        DECIDE: begin
          state <= SETTLE;
          timer <= '0;
          case (pass)
            // Keep a bit while the count does not exceed the target
            BINARY: begin
              if (measured > goal) code[bit_index] <= 1'b0;
              if (bit_index == 2'd0) begin
                pass <= FINAL;
              end else begin
                bit_index <= bit_index - 2'd1;
                code[bit_index - 2'd1] <= 1'b1;
              end
            end

            // Measure the final code, then the code above it
            FINAL: begin
              final_count <= measured;
              if (code == 4'd15) begin
                state <= HANDOVER;
                out_of_range <= timed_out || measured < goal;
              end else begin
                pass <= ABOVE;
                code <= code + 4'd1;
              end
            end

            // Keep whichever of the two is nearer the target
            default: begin
              if (distance(measured, goal) >= distance(final_count, goal)) code <= code - 4'd1;
              state <= HANDOVER;
              out_of_range <= timed_out || (code == 4'd1 && final_count > goal);
            end
          endcase
        end

        // Hold the chosen code before done hands it over
        // Every search waits here, also when its last decision kept the code, so that done
        // follows the last code write by SETTLE_CYCLES and every search takes the same time.
        HANDOVER: begin
          timer <= timer + 10'd1;
          if (timer == SETTLE_CYCLES - 1) begin
            state <= IDLE;
            busy <= 1'b0;
            done <= 1'b1;
            range_error <= out_of_range;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
