// Trim search of the bias reference: one binary search of seven bits and a rounding step, three clocks a decision.
module sar (
  input  logic       clk,
  input  logic       en,        // low resets the search and clears done
  input  logic       recal,     // rising edge restarts the search
  input  logic       core_ok,   // low resets, like en low
  input  logic       dec,       // high when SENSE lies above VREF
  output logic [6:0] trim,
  output logic       half,
  output logic       done,
  output logic       ph_rst,
  output logic       ph_pre,
  output logic       ph_amp,
  output logic       ph_lat
);

  localparam logic [6:0] MidCode = 7'd64;
  localparam int unsigned HoldClocks = 3;
  localparam int unsigned RoundStep = 7;

  typedef enum logic [1:0] {
    StIdle,
    StHold,
    StSearch,
    StDone
  } state_e;

  // RESET AND SYNCHRONISERS
  // The supplies' flag and the enable reset everything at once; release is
  // synchronised, so a supply dip during or after a search starts a new one.
  logic arst_n;
  logic [1:0] ready_q;
  logic ready;

  assign arst_n = en & core_ok;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) ready_q <= 2'b00;
    else         ready_q <= {ready_q[0], 1'b1};
  end

  assign ready = ready_q[1];

  logic [2:0] recal_q;
  logic recal_rise;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) recal_q <= 3'b000;
    else         recal_q <= {recal_q[1:0], recal};
  end

  assign recal_rise = recal_q[1] & ~recal_q[2];

  // SEARCH STATE
  // The state keeps its two-bit code instead of a one-hot code from synthesis, so every
  // value of the register is a state with a way out, and a capture missed in a supply or
  // clock glitch cannot leave the search stuck.
  (* fsm_encoding = "none" *) state_e state_q;
  state_e state_d;
  logic [1:0] phase_q, phase_d;   // clock within a decision
  logic [2:0] step_q, step_d;     // 0 to 6: bits 6 to 0, 7: rounding
  logic [6:0] code_q, code_d;
  logic half_q, half_d;
  logic done_q, done_d;

  always_comb begin
    state_d = state_q;
    phase_d = phase_q;
    step_d  = step_q;
    code_d  = code_q;
    half_d  = half_q;
    done_d  = done_q;

    case (state_q)
      StIdle: begin
        state_d = StHold;
        phase_d = 2'd0;
      end

      StHold: begin
        if (phase_q == 2'(HoldClocks - 1)) begin
          state_d = StSearch;
          phase_d = 2'd0;
          step_d  = 3'd0;
        end else begin
          phase_d = phase_q + 2'd1;
        end
      end

      StSearch: begin
        if (phase_q != 2'd2) begin
          phase_d = phase_q + 2'd1;
        end else begin
          phase_d = 2'd0;
          if (step_q != 3'(RoundStep)) begin
            // Register this trial's decision and load the next trial.
            if (dec) code_d[3'd6 - step_q] = 1'b0;
            if (step_q == 3'd6) half_d = 1'b1;
            else                code_d[3'd5 - step_q] = 1'b1;
            step_d = step_q + 3'd1;
          end else begin
            // Rounding: below the target with the half unit in, so round up.
            if (!dec && code_q != 7'd127) code_d = code_q + 7'd1;
            half_d  = 1'b0;
            done_d  = 1'b1;
            state_d = StDone;
          end
        end
      end

      StDone: begin
        phase_d = 2'd0;
      end

      default: state_d = StIdle;
    endcase

    if (recal_rise) begin
      state_d = StHold;
      phase_d = 2'd0;
      step_d  = 3'd0;
      code_d  = MidCode;
      half_d  = 1'b0;
      done_d  = 1'b0;
    end
  end

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      state_q <= StIdle;
      phase_q <= 2'd0;
      step_q  <= 3'd0;
      code_q  <= MidCode;
      half_q  <= 1'b0;
      done_q  <= 1'b0;
    end else if (!ready) begin
      state_q <= StIdle;
      phase_q <= 2'd0;
      step_q  <= 3'd0;
      code_q  <= MidCode;
      half_q  <= 1'b0;
      done_q  <= 1'b0;
    end else begin
      state_q <= state_d;
      phase_q <= phase_d;
      step_q  <= step_d;
      code_q  <= code_d;
      half_q  <= half_d;
      done_q  <= done_d;
    end
  end

  // COMPARATOR PHASES
  // Reset, precharge and amplify are whole or half clocks of a decision. The
  // latch strobe starts on the falling edge of the third clock and ends on the
  // next rising edge, where the decision is registered; it is made from a
  // falling-edge register and the amplify register, never from the clock.
  logic pre_q, amp_q, lat_q;

  always_ff @(posedge clk or negedge arst_n) begin
    if (!arst_n) begin
      pre_q <= 1'b0;
      amp_q <= 1'b0;
    end else begin
      pre_q <= ready && state_d == StSearch && phase_d == 2'd1 && !recal_rise;
      amp_q <= ready && state_d == StSearch && phase_d == 2'd2 && !recal_rise;
    end
  end

  always_ff @(negedge clk or negedge arst_n) begin
    if (!arst_n) lat_q <= 1'b0;
    else         lat_q <= amp_q;
  end

  assign ph_pre = pre_q;
  assign ph_amp = amp_q & ~lat_q;
  assign ph_lat = amp_q & lat_q;
  assign ph_rst = ~(pre_q | amp_q);

  assign trim = code_q;
  assign half = half_q;
  assign done = done_q;

endmodule
