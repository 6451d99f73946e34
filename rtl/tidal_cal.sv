`timescale 1ns/1ps
// =============================================================================
// tidal_cal.sv  MSB trim calibration sequencer and code decoder
// =============================================================================

module tidal_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cal_start,
  input  logic        q,
  input  logic [9:0]  code,
  output logic [14:0] on_m,
  output logic [14:0] sel_m,
  output logic [5:0]  on_l,
  output logic        sel_r,
  output logic        sample,
  output logic        preset,
  output logic        strobe,
  output logic        cal_done,
  output logic [74:0] trim,
  output logic [74:0] trim_b
);

  localparam int         CELLS       = 15;
  localparam int         SETTLE      = 80;
  localparam int         CELL_CYCLES = 20;
  localparam int         HOLD_STEP   = 4;
  localparam logic [4:0] TRIM_MID    = 5'b10000;

  typedef enum logic [1:0] {IDLE, SETTLING, SEARCH, DONE} state_t;

  state_t                 state, state_next;
  logic [6:0]             step, step_next;
  logic [3:0]             cell_index, cell_index_next;
  logic                   busy, busy_next;
  logic                   start_meta, start_sync, start_last, start_edge;
  logic                   memory_hold, strobe_due, strobe_set, strobe_ack;
  logic                   preset_set, preset_ack, sample_return, hold_edge;
  logic [4:0]             sar_bit;
  logic [CELLS-1:0][4:0]  trim_code;
  logic [3:0]             msb_code;
  logic [14:0]            thermometer;

  // ---------------------------------------------------------------------------
  // Start synchroniser
  // ---------------------------------------------------------------------------
  // The sequencer leaves IDLE two rising edges after the edge that first
  // samples cal_start high. A cal_start held high through reset counts as a
  // rising edge, so a tied-high pin calibrates once after every reset.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      {start_meta, start_sync, start_last} <= 3'b000;
    else
      {start_meta, start_sync, start_last} <= {cal_start, start_meta, start_sync};

  assign start_edge = start_sync & ~start_last;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------
  always_comb begin
    state_next      = state;
    step_next       = step + 7'd1;
    cell_index_next = cell_index;

    case (state)
      IDLE: begin
        step_next = '0;
        if (start_edge)
          state_next = SETTLING;
      end

      SETTLING:
        if (step == SETTLE - 1) begin
          state_next      = SEARCH;
          step_next       = '0;
          cell_index_next = '0;
        end

      SEARCH:
        if (step == CELL_CYCLES - 1) begin
          step_next = '0;
          if (cell_index == CELLS - 1)
            state_next = DONE;
          else
            cell_index_next = cell_index + 4'd1;
        end

      default: begin
        state_next = IDLE;
        step_next  = '0;
      end
    endcase

    busy_next = state_next != IDLE;
  end

  // strobe rises on the third edge of each bit step
  always_comb begin
    strobe_due = 1'b0;
    if (state == SEARCH)
      case (step)
        7'd6, 7'd9, 7'd12, 7'd15, 7'd18: strobe_due = 1'b1;
        default:                         strobe_due = 1'b0;
      endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      step        <= '0;
      cell_index  <= '0;
      busy        <= 1'b0;
      cal_done    <= 1'b0;
      memory_hold <= 1'b0;
      strobe_set  <= 1'b0;
      preset_ack  <= 1'b0;
    end else begin
      state       <= state_next;
      step        <= step_next;
      cell_index  <= cell_index_next;
      busy        <= busy_next;
      memory_hold <= state == SEARCH && step >= HOLD_STEP - 1 && step < CELL_CYCLES - 1;
      strobe_set  <= strobe_due;
      preset_ack  <= preset_set;

      if (state == IDLE && start_edge)
        cal_done <= 1'b0;
      else if (state == DONE)
        cal_done <= 1'b1;
    end

  // ---------------------------------------------------------------------------
  // Trim search, falling edge
  // ---------------------------------------------------------------------------
  assign hold_edge = state == SEARCH && step == HOLD_STEP;

  // The decision falls half a cycle after the strobe rose, on the edge that
  // ends the strobe, so q has that half cycle to resolve.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      trim_code     <= {CELLS{TRIM_MID}};
      sar_bit       <= '0;
      sel_m         <= '0;
      preset_set    <= 1'b0;
      sample_return <= 1'b0;
      strobe_ack    <= 1'b0;
    end else begin
      strobe_ack    <= strobe_set;
      preset_set    <= hold_edge || (strobe_set && !sar_bit[0]);
      sample_return <= strobe_set && sar_bit[0];

      if (hold_edge)
        sar_bit <= TRIM_MID;
      else if (strobe_set)
        sar_bit <= sar_bit >> 1;

      for (int k = 0; k < CELLS; k++)
        if (cell_index == k) begin
          if (hold_edge) begin
            trim_code[k] <= TRIM_MID;
            sel_m[k]     <= 1'b1;
          end else if (strobe_set) begin
            trim_code[k] <= (trim_code[k] & ~(sar_bit & {5{q}})) | (sar_bit >> 1);
            if (sar_bit[0])
              sel_m[k] <= 1'b0;
          end
        end
    end

  // ---------------------------------------------------------------------------
  // Switch controls
  // ---------------------------------------------------------------------------
  // Each output pairs a rising-edge flop with a falling-edge flop. The two
  // never change in the same half cycle, so the gates below cannot glitch.
  assign sample = ~memory_hold | sample_return;
  assign preset = preset_set & ~preset_ack;
  assign strobe = strobe_set & ~strobe_ack;
  assign sel_r  = busy & ~|sel_m;
  assign trim   = trim_code;
  assign trim_b = ~trim_code;

  // ---------------------------------------------------------------------------
  // Code decoder
  // ---------------------------------------------------------------------------
  assign msb_code = code[9:6];

  always_comb
    for (int k = 0; k < CELLS; k++)
      thermometer[k] = msb_code > k;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      on_m <= '0;
      on_l <= '0;
    end else if (busy_next) begin
      on_m <= '0;
      on_l <= '0;
    end else begin
      on_m <= thermometer;
      on_l <= code[5:0];
    end

endmodule
