// Precharge calibration search
`timescale 1ns / 1ps

module cal_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       sel,
    input  logic       pcen,
    input  logic       hold,
    input  logic       load,
    input  logic [5:0] code_in,
    input  logic       cmp_a,
    input  logic       cmp_b,
    output logic [5:0] code,
    output logic       strobe_en,
    output logic       done,
    output logic       run_a,
    output logic       run_b,
    output logic       ready
);

  localparam int SettlePeriods = 16;
  localparam int SettleEnd = 19;
  localparam int TrackPeriods = 6;
  localparam int PresetMin = 2;
  localparam int PresetMax = 8;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    TRIAL,
    TRACK,
    FINISHED
  } state_t;

  // Synchronise the pins
  logic [1:0] en_sync, sel_sync, pcen_sync, hold_sync, load_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_sync   <= '0;
      sel_sync  <= '0;
      pcen_sync <= '0;
      hold_sync <= '0;
      load_sync <= '0;
    end else begin
      en_sync   <= {en_sync[0], en};
      sel_sync  <= {sel_sync[0], sel};
      pcen_sync <= {pcen_sync[0], pcen};
      hold_sync <= {hold_sync[0], hold};
      load_sync <= {load_sync[0], load};
    end
  end

  // Start the pump and end the preset
  // The pump starts at the first clock edge after EN; a run_a that goes metastable there only delays
  // the start by one period. The preset ends at the first edge, at least two periods on, at which both
  // comparators saw VOUT above VDD at the end of their section's recharge, so the pump already carries
  // the load. PresetMax periods end it regardless, so a missing decision cannot hold the output in preset.
  logic [3:0] preset_count;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      run_a        <= 1'b0;
      ready        <= 1'b0;
      preset_count <= '0;
    end else if (!en) begin
      run_a        <= 1'b0;
      ready        <= 1'b0;
      preset_count <= '0;
    end else begin
      run_a <= 1'b1;
      if (!ready) begin
        if (preset_count != 4'(PresetMax)) preset_count <= preset_count + 1'b1;
        if (preset_count >= 4'(PresetMin) && ((!cmp_a && !cmp_b) || preset_count >= 4'(PresetMax)))
          ready <= 1'b1;
      end
    end
  end

  // Release section B half a period after A, when B is the incoming section
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) run_b <= 1'b0;
    else run_b <= run_a;
  end

  // Count the periods since EN
  // The first search after EN settles until period SettleEnd whatever the preset took, so the search
  // ends within 40 periods of EN; a restart (SEL, PCEN) waits the whole SettlePeriods.
  logic [4:0] en_periods;
  logic fresh;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) en_periods <= '0;
    else if (!en) en_periods <= '0;
    else if (en_periods != 5'd31) en_periods <= en_periods + 1'b1;
  end

  logic active, sel_now, hold_now, load_now;
  assign active   = ready && pcen_sync[1];
  assign sel_now  = sel_sync[1];
  assign hold_now = hold_sync[1];
  assign load_now = load_sync[1];

  // Search state
  state_t state;
  logic [4:0] wait_count;
  logic [2:0] bit_index;
  logic [5:0] result;
  logic valid, code_sel, run_sel;

  // Wait of the first search after EN, or of a restart
  function automatic logic [4:0] settle_wait(input logic first, input logic [4:0] periods);
    if (first && periods < 5'(SettleEnd - 1)) return 5'(SettleEnd - 1) - periods;
    return 5'(SettlePeriods - 1);
  endfunction

  // A decision waits longer after the high bits, whose trials move VOUT most
  function automatic logic [4:0] settle_after(input logic [2:0] index);
    return (index >= 3'd3) ? 5'd2 : 5'd1;
  endfunction

  // Keep a trial bit only when both sections ask for more charge
  logic too_much, too_little;
  logic [5:0] kept;
  assign too_much   = cmp_a && cmp_b;
  assign too_little = !cmp_a && !cmp_b;
  assign kept       = too_little ? (result | (6'd1 << bit_index)) : result;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      wait_count <= '0;
      bit_index  <= '0;
      result     <= '0;
      code       <= '0;
      valid      <= 1'b0;
      code_sel   <= 1'b0;
      run_sel    <= 1'b0;
      fresh      <= 1'b1;
    end else if (!en) begin
      // Keep the code and wait for the next enable
      state <= IDLE;
      fresh <= 1'b1;
      if (load_now) begin
        code     <= code_in;
        valid    <= 1'b1;
        code_sel <= sel_now;
      end
    end else if (load_now) begin
      // Load a stored code
      code     <= code_in;
      valid    <= 1'b1;
      code_sel <= sel_now;
      if (active) state <= FINISHED;
      else state <= IDLE;
    end else if (!active) begin
      state <= IDLE;
    end else begin
      case (state)
        IDLE: begin
          run_sel <= sel_now;
          if (hold_now && valid && code_sel == sel_now) begin
            state <= FINISHED;
          end else begin
            // Start from the middle of the range
            valid      <= 1'b0;
            result     <= '0;
            code       <= 6'd32;
            bit_index  <= 3'd5;
            wait_count <= settle_wait(fresh, en_periods);
            fresh      <= 1'b0;
            state      <= SETTLE;
          end
        end

        SETTLE, TRIAL: begin
          if (sel_now != run_sel) begin
            state <= IDLE;
          end else if (wait_count != 0) begin
            wait_count <= wait_count - 1'b1;
          end else begin
            result <= kept;
            if (bit_index == 0) begin
              code       <= kept;
              wait_count <= 5'(TrackPeriods - 1);
              state      <= TRACK;
            end else begin
              code       <= kept | (6'd1 << (bit_index - 1'b1));
              wait_count <= settle_after(bit_index - 1'b1);
              bit_index  <= bit_index - 1'b1;
              state      <= TRIAL;
            end
          end
        end

        TRACK: begin
          if (sel_now != run_sel) begin
            state <= IDLE;
          end else begin
            // Step one code towards both decisions
            if (too_little && code != 6'd63) code <= code + 1'b1;
            else if (too_much && code != 6'd0) code <= code - 1'b1;
            if (wait_count != 0) begin
              wait_count <= wait_count - 1'b1;
            end else begin
              valid    <= 1'b1;
              code_sel <= run_sel;
              state    <= FINISHED;
            end
          end
        end

        FINISHED: begin
          if (sel_now != code_sel) state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  assign strobe_en = (state == SETTLE) || (state == TRIAL) || (state == TRACK);
  assign done      = (state == FINISHED);

endmodule
