`timescale 1ns/1fs

module lock_detector #(
  parameter int FREQ_WINDOW   = 64,
  parameter int QUALIFY_COUNT = 16,
  parameter int LOSS_COUNT    = 4
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        early,
  input  logic        late,
  input  logic [14:0] fb_count,
  output logic        qualified,
  output logic        lost
);

  logic        in_window;
  logic [5:0]  window_cycles;
  logic [14:0] window_start;
  logic        freq_ok, freq_miss;
  logic [4:0]  run_in, run_out;

  assign in_window = !early && !late;

  // frequency window: FREQ_WINDOW fb edges in as many ref cycles, one either way for sampling
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      window_cycles <= '0;
      window_start  <= '0;
      freq_ok       <= 1'b0;
      freq_miss     <= 1'b0;
    end else begin
      window_cycles <= window_cycles + 6'd1;
      freq_miss     <= 1'b0;
      if (window_cycles == 6'(FREQ_WINDOW - 1)) begin
        window_start <= fb_count;
        freq_ok      <= (15'(fb_count - window_start) >= 15'(FREQ_WINDOW - 1))
                     && (15'(fb_count - window_start) <= 15'(FREQ_WINDOW + 1));
        freq_miss    <= !((15'(fb_count - window_start) >= 15'(FREQ_WINDOW - 1))
                     &&   (15'(fb_count - window_start) <= 15'(FREQ_WINDOW + 1)));
      end
    end

  // phase window: consecutive ref cycles in and out of it
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      run_in  <= '0;
      run_out <= '0;
    end else if (in_window) begin
      run_out <= '0;
      if (run_in != 5'(QUALIFY_COUNT)) run_in <= run_in + 5'd1;
    end else begin
      run_in <= '0;
      if (run_out != 5'(LOSS_COUNT)) run_out <= run_out + 5'd1;
    end

  assign qualified = freq_ok && (run_in == 5'(QUALIFY_COUNT));
  assign lost      = freq_miss || (run_out == 5'(LOSS_COUNT));

endmodule
