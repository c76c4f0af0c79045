`timescale 1ns/1fs

module self_test #(
  // CP2 current is IST_BASE + IST_STEP x ist in units of 1/32 mA (0.53-1.41 mA), as CP2 measures at typ
  parameter int IST_BASE      = 17,
  parameter int IST_STEP      = 4,
  parameter int KRES_MIN_FS   = 1300,
  parameter int KRES_AIM_FS   = 1550,
  parameter int KRES_MAX_FS   = 1800,
  parameter int REF_PERIOD_FS = 16000000,
  parameter int FULL_LENGTH   = 16384,
  parameter int SETTLE        = 8,
  parameter int QUAL_TIMEOUT  = 1250
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        codes_rst_n,
  input  logic        go,
  input  logic        abort,
  input  logic        qualified,
  input  logic [14:0] fb_count,
  input  logic [1:0]  nsel,
  input  logic [15:0] length,
  input  logic [9:0]  readings,
  input  logic [9:0]  seed,
  input  logic [2:0]  ist_start,
  input  logic [15:0] trim_step_fs,
  input  logic        trim_apply,
  input  logic        trim_load,
  input  logic [4:0]  trim_value,
  output logic        busy,
  output logic        open,
  output logic        mask,
  output logic        failed,
  output logic        done,
  output logic        st_arm,
  output logic        st_cal,
  output logic        st_zero,
  output logic        cal2,
  output logic [2:0]  ist,
  output logic [4:0]  trim,
  output logic [1:0]  errors,
  output logic [7:0]  trim_delta,
  output logic [15:0] accepted,
  output logic [24:0] sum [4],
  output logic [39:0] square_sum [4]
);

  localparam logic [1:0] ZERO = 2'd0, ONE = 2'd1, TWO = 2'd2, MEASURE = 2'd3;

  typedef enum logic [3:0] {
    IDLE, QUALIFY, WAIT, PREPARE, ARM, COUNT, SQUARE, COMMIT, LOAD, DIVIDE, CHOOSE, FINISH
  } state_t;

  state_t      state;
  logic        measuring;
  logic [1:0]  kind;
  logic [9:0]  rounds_left;
  logic [9:0]  lfsr;
  logic [15:0] timer;
  logic [14:0] window_start;
  logic [14:0] reading;
  logic [29:0] square;
  logic [3:0]  square_bit;
  logic [3:0]  code;
  logic [2:0]  best_code;
  logic        best_valid;
  logic [23:0] best_error;
  logic [63:0] numerator, denominator, remainder, quotient;
  logic [6:0]  divide_bit;
  logic        error_kres, error_abort;
  logic        negative;
  logic [4:0]  ratio;
  logic [2:0]  ist_used;

  logic signed [25:0] cal_difference, zero_difference;
  logic [24:0] cal_counts, zero_counts;
  logic [25:0] length_readings;
  logic [29:0] ratio_counts;
  logic [15:0] kres_fs;
  logic [5:0]  current_used, current_code;
  logic [23:0] kres_scaled, kres_low, kres_high, kres_aim, aim_error;
  logic [63:0] limited;

  assign ratio           = 5'd13 + {3'd0, nsel};
  assign cal_difference  = $signed({1'b0, sum[TWO]}) - $signed({1'b0, sum[ONE]});
  assign zero_difference = $signed({1'b0, sum[MEASURE]}) - $signed({1'b0, sum[ZERO]});
  assign cal_counts      = cal_difference[24:0];
  assign zero_counts     = zero_difference < 0 ? 25'(-zero_difference) : zero_difference[24:0];
  assign errors          = {error_abort, error_kres};

  // kRES at the start code, scaled to the full reading length, comes from the divider; the code whose
  // kRES lies in range and nearest the aim is chosen, as kRES x CP2 current is constant
  assign length_readings = 26'(readings) * 26'(length);
  assign ratio_counts    = 30'(ratio) * 30'(cal_counts);
  assign kres_fs         = (quotient > 64'hFFFF) ? 16'hFFFF : quotient[15:0];
  assign current_used    = 6'(IST_BASE) + 6'(IST_STEP) * {3'd0, ist_used};
  assign current_code    = 6'(IST_BASE) + 6'(IST_STEP) * {3'd0, code[2:0]};
  assign kres_scaled     = 24'(kres_fs) * 24'(current_used);
  assign kres_low        = 24'(KRES_MIN_FS) * 24'(current_code);
  assign kres_high       = 24'(KRES_MAX_FS) * 24'(current_code);
  assign kres_aim        = 24'(KRES_AIM_FS) * 24'(current_code);
  assign aim_error       = (kres_scaled > kres_aim) ? kres_scaled - kres_aim : kres_aim - kres_scaled;

  always_ff @(posedge clk or negedge codes_rst_n)
    if (!codes_rst_n) begin
      trim <= 5'd16;
      ist  <= 3'd3;
    end else if (trim_load) begin
      trim <= trim_value;
    end else if (go) begin
      ist <= ist_start;
    end else if (state == CHOOSE && code == 4'd8 && best_valid) begin
      ist <= best_code;
    end else if (state == DIVIDE && divide_bit == 7'd64 && measuring && trim_apply) begin
      trim <= negative ? ((trim > limited[4:0]) ? trim - limited[4:0] : 5'd0)
                       : ((5'd31 - trim > limited[4:0]) ? trim + limited[4:0] : 5'd31);
    end

  assign limited = (quotient > 64'd31) ? 64'd31 : quotient;

  // results survive a lost reference; the run itself does not, and is then marked aborted
  always_ff @(posedge clk or negedge codes_rst_n)
    if (!codes_rst_n) begin
      busy        <= 1'b0;
      done        <= 1'b0;
      error_kres  <= 1'b0;
      error_abort <= 1'b0;
      accepted    <= '0;
      trim_delta  <= '0;
      for (int k = 0; k < 4; k++) begin
        sum[k]        <= '0;
        square_sum[k] <= '0;
      end
    end else if (go) begin
      busy        <= 1'b1;
      done        <= 1'b0;
      error_kres  <= 1'b0;
      error_abort <= 1'b0;
      accepted    <= '0;
      trim_delta  <= '0;
      for (int k = 0; k < 4; k++) begin
        sum[k]        <= '0;
        square_sum[k] <= '0;
      end
    end else if (busy && (state == IDLE || abort)) begin
      busy        <= 1'b0;
      error_abort <= 1'b1;
    end else if (state == COMMIT) begin
      sum[kind]        <= sum[kind] + {10'd0, reading};
      square_sum[kind] <= square_sum[kind] + {10'd0, square};
      accepted         <= accepted + 16'd1;
    end else if (state == CHOOSE && code == 4'd8) begin
      if (!best_valid) begin
        error_kres <= 1'b1;
      end else begin
        for (int k = 0; k < 4; k++) begin
          sum[k]        <= '0;
          square_sum[k] <= '0;
        end
      end
    end else if (state == DIVIDE && divide_bit == 7'd64 && measuring) begin
      trim_delta <= negative ? -8'(limited[4:0]) : 8'(limited[4:0]);
    end else if (state == FINISH && qualified) begin
      busy <= 1'b0;
      done <= 1'b1;
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      measuring    <= 1'b0;
      kind         <= ONE;
      rounds_left  <= '0;
      lfsr         <= 10'd1;
      timer        <= '0;
      window_start <= '0;
      reading      <= '0;
      square       <= '0;
      square_bit   <= '0;
      code         <= '0;
      best_code    <= '0;
      best_valid   <= 1'b0;
      best_error   <= '0;
      numerator    <= '0;
      denominator  <= '0;
      remainder    <= '0;
      quotient     <= '0;
      divide_bit   <= '0;
      negative     <= 1'b0;
      ist_used     <= '0;
      open         <= 1'b0;
      mask         <= 1'b0;
      failed       <= 1'b0;
      st_arm       <= 1'b0;
      st_cal       <= 1'b0;
      st_zero      <= 1'b0;
      cal2         <= 1'b0;
    end else if (abort) begin
      state   <= IDLE;
      open    <= 1'b0;
      mask    <= 1'b0;
      st_arm  <= 1'b0;
      st_cal  <= 1'b0;
      st_zero <= 1'b0;
      cal2    <= 1'b0;
    end else begin
      failed <= 1'b0;
      case (state)

        IDLE: if (go) begin
          state       <= QUALIFY;
          measuring   <= 1'b0;
          kind        <= ONE;
          rounds_left <= readings;
          lfsr        <= (seed == 10'd0) ? 10'd1 : seed;
          ist_used    <= ist_start;
          mask        <= 1'b1;
          timer       <= 16'(QUAL_TIMEOUT);
        end

        // lock held again (16 cycles in the window) before the random wait
        QUALIFY: begin
          if (qualified) begin
            state   <= WAIT;
            mask    <= 1'b0;
            timer   <= {6'd0, lfsr};
            lfsr    <= {lfsr[8:0], lfsr[9] ^ lfsr[6]};
            st_zero <= (kind == ZERO);
            st_cal  <= (kind == ONE) || (kind == TWO);
            cal2    <= (kind == TWO);
          end else if (timer != 16'd0) begin
            timer <= timer - 16'd1;
          end else begin
            failed <= 1'b1;
            state  <= IDLE;
            mask   <= 1'b0;
          end
        end

        WAIT: begin
          if (timer != 16'd0) timer <= timer - 16'd1;
          else begin
            state <= PREPARE;
            open  <= 1'b1;
            mask  <= 1'b1;
          end
        end

        // pfd_en falls with this edge, st_arm with the next, so PFD1 is off before PFD2 fires
        PREPARE: begin
          state  <= ARM;
          st_arm <= 1'b1;
          timer  <= 16'(SETTLE);
        end

        ARM: begin
          if (timer != 16'd0) timer <= timer - 16'd1;
          else begin
            state        <= COUNT;
            st_arm       <= 1'b0;
            window_start <= fb_count;
            timer        <= length - 16'd1;
          end
        end

        COUNT: begin
          if (timer != 16'd0) timer <= timer - 16'd1;
          else begin
            state      <= SQUARE;
            reading    <= 15'(fb_count - window_start);
            open       <= 1'b0;
            st_cal     <= 1'b0;
            st_zero    <= 1'b0;
            cal2       <= 1'b0;
            square     <= '0;
            square_bit <= '0;
          end
        end

        SQUARE: begin
          if (reading[square_bit]) square <= square + ({15'd0, reading} << square_bit);
          if (square_bit == 4'd14) state <= COMMIT;
          square_bit <= square_bit + 4'd1;
        end

        COMMIT: begin
          timer <= 16'(QUAL_TIMEOUT);
          state <= QUALIFY;
          if (!measuring) begin
            kind <= (kind == ONE) ? TWO : ONE;
            if (kind == TWO) begin
              rounds_left <= rounds_left - 10'd1;
              if (rounds_left == 10'd1) state <= LOAD;
            end
          end else begin
            kind <= kind + 2'd1;
            if (kind == MEASURE) begin
              rounds_left <= rounds_left - 10'd1;
              if (rounds_left == 10'd1) state <= LOAD;
            end
          end
        end

        // the sums hold the last reading from here on
        LOAD: begin
          state      <= DIVIDE;
          remainder  <= '0;
          quotient   <= '0;
          divide_bit <= '0;
          negative   <= zero_difference < 0;
          if (measuring) begin
            numerator   <= 64'(zero_counts) * 64'(REF_PERIOD_FS) + ((64'(ratio_counts) * 64'(trim_step_fs)) >> 1);
            denominator <= 64'(ratio_counts) * 64'(trim_step_fs);
          end else begin
            numerator   <= 64'(length_readings) * 64'(REF_PERIOD_FS);
            denominator <= {20'd0, ratio_counts, 14'd0};
          end
        end

        // serial division: kRES at the start code first, then the trim step count,
        // round(Tref x (sum N - sum N_Z) / (N x (sum N_2 - sum N_1) x step))
        DIVIDE: begin
          if (divide_bit != 7'd64) begin
            if ({remainder[62:0], numerator[63]} >= denominator) begin
              remainder <= {remainder[62:0], numerator[63]} - denominator;
              quotient  <= {quotient[62:0], 1'b1};
            end else begin
              remainder <= {remainder[62:0], numerator[63]};
              quotient  <= {quotient[62:0], 1'b0};
            end
            numerator  <= {numerator[62:0], 1'b0};
            divide_bit <= divide_bit + 7'd1;
          end else if (measuring) begin
            state <= FINISH;
            timer <= 16'(QUAL_TIMEOUT);
          end else begin
            state      <= CHOOSE;
            code       <= '0;
            best_valid <= 1'b0;
            best_error <= '1;
          end
        end

        CHOOSE: begin
          if (code != 4'd8) begin
            if (cal_difference > 0 && kres_scaled >= kres_low && kres_scaled <= kres_high
                && aim_error < best_error) begin
              best_valid <= 1'b1;
              best_error <= aim_error;
              best_code  <= code[2:0];
            end
            code <= code + 4'd1;
          end else if (!best_valid) begin
            state <= FINISH;
            timer <= 16'(QUAL_TIMEOUT);
          end else begin
            state       <= QUALIFY;
            measuring   <= 1'b1;
            kind        <= ZERO;
            rounds_left <= readings;
            timer       <= 16'(QUAL_TIMEOUT);
          end
        end

        // the run ends once lock is qualified again after its last reading
        FINISH: begin
          if (qualified) begin
            state <= IDLE;
            mask  <= 1'b0;
          end else if (timer != 16'd0) begin
            timer <= timer - 16'd1;
          end else begin
            failed <= 1'b1;
            state  <= IDLE;
            mask   <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
