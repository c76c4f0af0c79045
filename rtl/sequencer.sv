`timescale 1ns/1fs

module sequencer #(
  // Kvco edges of the icp codes in MHz/V, lowest first: code 7 below the second edge, code 0 above the
  // eighth, and no code outside the first and the last. Inner edges at the geometric means of CP1's codes
  // for a 1.9 MHz crossover at typ, taken 10 % lower: the reading is a secant from vmid to vmid_hi, where
  // the curve bends, and comes out 5-31 % below the slope at the lock point.
  // The first edge lies 7 % below the lowest reading of a loop that code 7 holds within its margin and
  // crossover: 1.77 GHz/V at N = 13 with slow devices and fast passives, where the regulator's gain is low.
  parameter logic [9*13-1:0] KVCO_EDGES_MHZ = {13'd5250, 13'd4060, 13'd3580, 13'd3210, 13'd2900,
                                               13'd2650, 13'd2440, 13'd2260, 13'd1650},
  parameter int LOCK_TIMEOUT = 1250,
  parameter int ATTEMPTS     = 3
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        codes_rst_n,
  input  logic [1:0]  nsel,
  input  logic [11:0] preset_wait,
  input  logic [3:0]  search_log2,
  input  logic [3:0]  kvco_log2,
  input  logic [7:0]  step_mv,
  input  logic        test_start,
  input  logic [14:0] fb_count,
  input  logic        qualified,
  input  logic        lost,
  input  logic        test_busy,
  input  logic        test_open,
  input  logic        test_mask,
  input  logic        test_failed,
  output logic        test_go,
  output logic        test_abort,
  output logic        preset,
  output logic        preset_hi,
  output logic        pfd_en,
  output logic [3:0]  band,
  output logic [2:0]  icp,
  output logic        lock,
  output logic        ready,
  output logic        lol_toggle,
  output logic [3:0]  state_code,
  output logic [2:0]  errors,
  output logic [15:0] count_mid,
  output logic [15:0] count_step
);

  typedef enum logic [3:0] {
    PRESET   = 4'd0,
    SEARCH   = 4'd1,
    KVCO_MID = 4'd2,
    KVCO_HI  = 4'd3,
    ICP_CODE = 4'd4,
    CLOSE    = 4'd5,
    LOCKED   = 4'd6,
    TEST     = 4'd7,
    FAILED   = 4'd8
  } state_t;

  state_t      state;
  logic [1:0]  nsel_used;
  logic [15:0] wait_left;
  logic [15:0] window_left;
  logic [14:0] window_start;
  logic [14:0] window_count;
  logic [1:0]  bit_index;
  logic [3:0]  trial;
  logic [3:0]  edge_index;
  logic [3:0]  edges_passed;
  logic [35:0] kvco_rhs_base;
  logic [39:0] kvco_lhs;
  logic [1:0]  attempts;
  logic        error_band, error_kvco, error_lock;
  logic [4:0]  ratio;
  logic        band_passed;
  logic        kvco_done;
  logic [3:0]  trial_kept;
  logic [19:0] step_count;
  logic [39:0] kvco_product, kvco_rhs;

  assign ratio        = 5'd13 + {3'd0, nsel_used};
  assign window_count = 15'(fb_count - window_start);
  assign state_code   = state;
  assign errors       = {error_lock, error_kvco, error_band};

  // the trial band after its window: its bit kept while it is fast enough, and a window with no fb edge
  // is a band beyond the divider, so too fast
  assign band_passed = (window_count > 15'(16'd1 << search_log2)) || (window_count == 15'd0);
  assign trial_kept  = band_passed ? trial : (trial & ~(4'd1 << bit_index));

  assign step_count   = {5'd0, 15'(window_count - count_mid[14:0])};
  assign kvco_product = 40'(20'(step_count) * 20'(ratio)) * 40'd62500;
  assign kvco_rhs     = 40'(kvco_rhs_base[23:0]) * 40'(kvco_edge(edge_index));

  function automatic logic [12:0] kvco_edge(input logic [3:0] index);
    return KVCO_EDGES_MHZ[index * 13 +: 13];
  endfunction

  always_ff @(posedge clk or negedge codes_rst_n)
    if (!codes_rst_n) begin
      band <= 4'd15;
      icp  <= 3'd3;
    end else if (state == SEARCH || state == KVCO_MID) begin
      band <= trial;
    end else if (state == ICP_CODE && edge_index == 4'd9 && !kvco_done) begin
      icp <= (edges_passed >= 4'd8) ? 3'd0 : 3'(4'd7 - ((edges_passed == 4'd0) ? 4'd0 : edges_passed - 4'd1));
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= PRESET;
      nsel_used     <= 2'd3;
      wait_left     <= '0;
      window_left   <= '0;
      window_start  <= '0;
      bit_index     <= 2'd3;
      trial         <= 4'd0;
      edge_index    <= '0;
      edges_passed  <= '0;
      kvco_done     <= 1'b0;
      kvco_rhs_base <= '0;
      kvco_lhs      <= '0;
      attempts      <= '0;
      error_band    <= 1'b0;
      error_kvco    <= 1'b0;
      error_lock    <= 1'b0;
      count_mid     <= '0;
      count_step    <= '0;
      preset        <= 1'b1;
      preset_hi     <= 1'b0;
      pfd_en        <= 1'b0;
      lock          <= 1'b0;
      ready         <= 1'b0;
      lol_toggle    <= 1'b0;
      test_go       <= 1'b0;
      test_abort    <= 1'b0;
    end else begin
      test_go    <= 1'b0;
      test_abort <= 1'b0;

      // a ratio write runs the search again
      if (nsel != nsel_used && state != PRESET) begin
        nsel_used  <= nsel;
        test_abort <= test_busy;
        state      <= PRESET;
        wait_left  <= {4'd0, preset_wait};
        preset     <= 1'b1;
        preset_hi  <= 1'b0;
        pfd_en     <= 1'b0;
        lock       <= 1'b0;
        ready      <= 1'b0;
        attempts   <= '0;
      end else begin
        case (state)

          PRESET: begin
            nsel_used <= nsel;
            preset    <= 1'b1;
            preset_hi <= 1'b0;
            pfd_en    <= 1'b0;
            lock      <= 1'b0;
            ready     <= 1'b0;
            if (wait_left != 16'd0) begin
              wait_left <= wait_left - 16'd1;
            end else begin
              state      <= SEARCH;
              bit_index  <= 2'd3;
              trial      <= 4'b1000;
              wait_left  <= 16'd8;
              error_band <= 1'b0;
              error_kvco <= 1'b0;
            end
          end

          // successive approximation for the slowest band at or above N x fref at vmid. A band passes
          // with more fb edges than ref cycles in the window, as one edge either way is sampling.
          SEARCH: begin
            if (wait_left != 16'd0) begin
              wait_left <= wait_left - 16'd1;
              if (wait_left == 16'd1) begin
                window_start <= fb_count;
                window_left  <= 16'd1 << search_log2;
              end
            end else if (window_left != 16'd1) begin
              window_left <= window_left - 16'd1;
            end else begin
              window_left <= '0;
              wait_left   <= 16'd8;
              if (bit_index != 2'd0) begin
                bit_index <= bit_index - 2'd1;
                trial     <= trial_kept | (4'd1 << (bit_index - 2'd1));
              end else begin
                trial <= trial_kept;
                state <= KVCO_MID;
              end
            end
          end

          KVCO_MID, KVCO_HI: begin
            if (wait_left != 16'd0) begin
              wait_left <= wait_left - 16'd1;
              if (wait_left == 16'd1) begin
                window_start <= fb_count;
                window_left  <= 16'd1 << kvco_log2;
              end
            end else if (window_left != 16'd1) begin
              window_left <= window_left - 16'd1;
            end else begin
              window_left <= '0;
              if (state == KVCO_MID) begin
                count_mid <= {1'b0, window_count};
                state     <= KVCO_HI;
                preset_hi <= 1'b1;
                wait_left <= {4'd0, preset_wait};
              end else begin
                count_step    <= 16'({1'b0, window_count} - count_mid);
                preset_hi     <= 1'b0;
                state         <= ICP_CODE;
                edge_index    <= '0;
                edges_passed  <= '0;
                kvco_done     <= 1'b0;
                kvco_rhs_base <= 36'(24'(count_mid) * 24'(step_mv));
                kvco_lhs      <= kvco_product;
                // band error: the band found is short of N x fref even at vmid_hi. Band 0 short at vmid
                // alone locks between vmid and vmid_hi, inside the control window
                if (window_count + 15'd1 < 15'(16'd1 << kvco_log2)) error_band <= 1'b1;
                if (window_count <= count_mid[14:0]) error_kvco <= 1'b1;
              end
            end
          end

          // Kvco = dC x N x fref / (C_mid x step): compared with each edge in turn; then the filter is
          // held at vmid again before the release
          ICP_CODE: begin
            if (edge_index != 4'd9) begin
              if (kvco_lhs >= kvco_rhs && !error_kvco)
                edges_passed <= edges_passed + 4'd1;
              edge_index <= edge_index + 4'd1;
            end else if (!kvco_done) begin
              if (edges_passed == 4'd0 || edges_passed == 4'd9) error_kvco <= 1'b1;
              kvco_done <= 1'b1;
              wait_left <= {4'd0, preset_wait};
            end else if (wait_left != 16'd0) begin
              wait_left <= wait_left - 16'd1;
            end else begin
              state     <= CLOSE;
              preset    <= 1'b0;
              pfd_en    <= 1'b1;
              wait_left <= 16'(LOCK_TIMEOUT);
            end
          end

          CLOSE: begin
            if (qualified) begin
              state <= LOCKED;
              lock  <= 1'b1;
            end else if (wait_left != 16'd0) begin
              wait_left <= wait_left - 16'd1;
            end else if (attempts != 2'(ATTEMPTS - 1)) begin
              attempts  <= attempts + 2'd1;
              state     <= PRESET;
              wait_left <= {4'd0, preset_wait};
            end else begin
              error_lock <= 1'b1;
              state      <= FAILED;
            end
          end

          LOCKED: begin
            ready <= !(error_band || error_kvco);
            if (lost) begin
              lol_toggle <= !lol_toggle;
              state      <= PRESET;
              wait_left  <= {4'd0, preset_wait};
              lock       <= 1'b0;
              ready      <= 1'b0;
              attempts   <= '0;
            end else if (test_start) begin
              state   <= TEST;
              ready   <= 1'b0;
              test_go <= 1'b1;
            end
          end

          // the loop is opened for each reading: loss of lock is masked then, and while lock is
          // qualified again afterwards
          TEST: begin
            pfd_en <= !test_open;
            if ((lost && !test_mask) || test_failed) begin
              test_abort <= 1'b1;
              lol_toggle <= !lol_toggle;
              state      <= PRESET;
              wait_left  <= {4'd0, preset_wait};
              pfd_en     <= 1'b0;
              lock       <= 1'b0;
              attempts   <= '0;
            end else if (!test_busy && !test_go) begin
              state <= LOCKED;
            end
          end

          FAILED: begin
            pfd_en <= 1'b1;
            lock   <= qualified;
            ready  <= 1'b0;
          end

          default: state <= PRESET;
        endcase
      end
    end

endmodule
