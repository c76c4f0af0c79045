`timescale 1ns/1fs

module power_sequencer (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic [15:0] bias_wait,
  input  logic [15:0] regulator_wait,
  output logic        bias_en,
  output logic        reg_en,
  output logic        div_rst,
  output logic        power_ok
);

  typedef enum logic [1:0] {OFF, BIAS, REGULATOR, ON} state_t;

  state_t      state;
  logic [15:0] timer;

  // outputs straight from flops, so no decoding glitch reaches the macro
  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      bias_en  <= 1'b0;
      reg_en   <= 1'b0;
      div_rst  <= 1'b1;
      power_ok <= 1'b0;
    end else begin
      bias_en  <= enable && (state != OFF);
      reg_en   <= enable && (state == REGULATOR || state == ON);
      div_rst  <= !(enable && state == ON);
      power_ok <= enable && (state == ON);
    end

  always_ff @(posedge pclk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      timer <= '0;
    end else if (!enable) begin
      state <= OFF;
      timer <= '0;
    end else begin
      case (state)
        OFF: begin
          state <= BIAS;
          timer <= bias_wait;
        end
        BIAS, REGULATOR: begin
          if (timer != 16'd0) timer <= timer - 16'd1;
          else begin
            if (state == BIAS) state <= REGULATOR;
            else               state <= ON;
            timer <= regulator_wait;
          end
        end
        default: state <= ON;
      endcase
    end

endmodule
