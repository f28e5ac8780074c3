// Control registers of the Galtone I channel, which hold the preamp gain, hysteresis and filter
// capacitor codes, and run the search that tunes the capacitor code with the galtone_tune replica.
`timescale 1ns/1ps

module galtone_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       write,          // one clock wide
  input  logic [2:0] address,
  input  logic [4:0] write_data,
  input  logic       tune_out,       // galtone_tune's comparator, asynchronous to clk
  output logic [4:0] read_data,
  output logic [1:0] gain,
  output logic [1:0] hyst,
  output logic [4:0] cap,
  output logic       tune_enable,    // galtone_tune's bias and comparator on
  output logic       tune_reset,     // replica shorted, comparator auto-zeroed
  output logic       tune_integrate, // replica integrates Vt
  output logic       tune_chop       // Vt and the replica bank swapped
);

  // Window register at reset: k = 16, N = 96 + 2k = 128 clocks. It is to be set so that the
  // tuned code equals the filter bench's trim at tt.
  localparam logic [4:0] WINDOW_RESET = 5'd16;

  localparam logic [2:0] ADDRESS_GAIN   = 3'd0;
  localparam logic [2:0] ADDRESS_HYST   = 3'd1;
  localparam logic [2:0] ADDRESS_CAP    = 3'd2;
  localparam logic [2:0] ADDRESS_TUNE   = 3'd3;
  localparam logic [2:0] ADDRESS_WINDOW = 3'd4;

  localparam logic [1:0] GAIN_RESET = 2'b11;    // maximum gain
  localparam logic [1:0] HYST_RESET = 2'b00;    // 45 mV window
  localparam logic [4:0] CAP_RESET  = 5'b10000; // mid code

  // Search timing in clocks. Each half of the window is 48 + k clocks, so N is even from 96 to 158.
  localparam logic [6:0] WAKE_CLOCKS   = 7'd64;  // replica start-up and auto-zero
  localparam logic [6:0] SETTLE_CLOCKS = 7'd8;   // replica shorted before each trial
  localparam logic [6:0] HALF_BASE     = 7'd48;  // half window at k = 0
  localparam logic [6:0] HOLD_CLOCKS   = 7'd4;   // comparator output through the synchroniser

  typedef enum logic [2:0] {IDLE, WAKE, SETTLE, FIRST_HALF, SECOND_HALF, HOLD} phase_t;

  logic [1:0] gain_written;
  logic [1:0] hyst_written;
  logic [4:0] cap_written;
  logic [4:0] window;
  logic       apply;

  phase_t     phase;
  logic [6:0] count;          // clocks left in the phase, less one
  logic [6:0] half_last;      // the running search's half window, less one
  logic [4:0] trial;          // one-hot: the bit under trial
  logic       done;
  logic       tune_out_meta;
  logic       tune_out_sync;

  // A start while busy is ignored; a cap write ends the search.
  wire busy       = tune_enable;
  wire cap_write  = write && address == ADDRESS_CAP;
  wire start      = write && address == ADDRESS_TUNE && write_data[0] && !busy;
  wire abort      = busy && cap_write;
  wire phase_end  = busy && !abort && count == 7'd0;
  wire first_bit  = phase_end && phase == WAKE;
  wire decide     = phase_end && phase == HOLD;
  wire last_bit   = decide && trial[0];

  // The trial bit stays when the replica is still above a Vt at the end of the window, which
  // asks for more capacitance; the next lower bit is tried on the same edge.
  wire [4:0] kept       = tune_out_sync ? cap : cap & ~trial;
  wire [4:0] next_trial = trial >> 1;  // 00000 after cap[0]

  // SYNCHRONISER
  // tune_out is valid from the end of the window. The first flop takes it on the second edge of
  // the hold, 100 ns after the window, and the decision on the fourth edge reads the second flop.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tune_out_meta <= 1'b0;
      tune_out_sync <= 1'b0;
    end else begin
      tune_out_meta <= tune_out;
      tune_out_sync <= tune_out_meta;
    end
  end

  // WRITTEN REGISTERS
  // The search leaves its result in the cap register, so that a later write to another register
  // reloads the tuned code and reads back at address 2.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_written <= GAIN_RESET;
      hyst_written <= HYST_RESET;
      cap_written  <= CAP_RESET;
      window       <= WINDOW_RESET;
      apply        <= 1'b0;
    end else begin
      apply <= write;
      if (write) begin
        case (address)
          ADDRESS_GAIN:   gain_written <= write_data[1:0];
          ADDRESS_HYST:   hyst_written <= write_data[1:0];
          ADDRESS_CAP:    cap_written  <= write_data;
          ADDRESS_WINDOW: window       <= write_data;
          default: ;
        endcase
      end
      if (last_bit) cap_written <= kept;
    end
  end

  // SEARCH
  // WAKE 64 clocks with tune_reset high, then for each bit from cap[4] down: SETTLE 8 clocks with
  // tune_reset high and the trial code on the pins, FIRST_HALF and SECOND_HALF of N/2 clocks each
  // with tune_integrate high and tune_chop high in the second, and HOLD 4 clocks.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= IDLE;
      count          <= 7'd0;
      half_last      <= 7'd0;
      trial          <= 5'b00000;
      done           <= 1'b0;
      tune_enable    <= 1'b0;
      tune_reset     <= 1'b0;
      tune_integrate <= 1'b0;
      tune_chop      <= 1'b0;
    end else if (abort) begin
      phase          <= IDLE;
      trial          <= 5'b00000;
      tune_enable    <= 1'b0;
      tune_reset     <= 1'b0;
      tune_integrate <= 1'b0;
      tune_chop      <= 1'b0;
    end else if (start) begin
      phase       <= WAKE;
      count       <= WAKE_CLOCKS - 7'd1;
      half_last   <= HALF_BASE - 7'd1 + {2'b00, window};
      done        <= 1'b0;
      tune_enable <= 1'b1;
      tune_reset  <= 1'b1;
    end else if (phase_end) begin
      case (phase)
        WAKE: begin
          phase <= SETTLE;
          count <= SETTLE_CLOCKS - 7'd1;
          trial <= 5'b10000;
        end
        SETTLE: begin
          phase          <= FIRST_HALF;
          count          <= half_last;
          tune_reset     <= 1'b0;
          tune_integrate <= 1'b1;
        end
        FIRST_HALF: begin
          phase     <= SECOND_HALF;
          count     <= half_last;
          tune_chop <= 1'b1;
        end
        SECOND_HALF: begin
          phase          <= HOLD;
          count          <= HOLD_CLOCKS - 7'd1;
          tune_integrate <= 1'b0;
          tune_chop      <= 1'b0;
        end
        HOLD: begin
          trial <= next_trial;
          if (last_bit) begin
            phase       <= IDLE;
            done        <= 1'b1;
            tune_enable <= 1'b0;
          end else begin
            phase      <= SETTLE;
            count      <= SETTLE_CLOCKS - 7'd1;
            tune_reset <= 1'b1;
          end
        end
        default: phase <= IDLE;
      endcase
    end else if (busy) begin
      count <= count - 7'd1;
    end
  end

  // CODES TO THE IP
  // Every code bit moves on the same edge, one clock after the write, so that the capacitor bank
  // never sees a mix of its old and new code. While a search runs the cap pins carry its trial
  // codes, and a write to another register moves gain and hyst only.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain <= GAIN_RESET;
      hyst <= HYST_RESET;
      cap  <= CAP_RESET;
    end else begin
      if (apply) begin
        gain <= gain_written;
        hyst <= hyst_written;
        if (!busy) cap <= cap_written;
      end
      if (first_bit) cap <= 5'b10000;
      if (decide)    cap <= kept | next_trial;
    end
  end

  // READ-BACK
  always_comb begin
    case (address)
      ADDRESS_GAIN:   read_data = {3'b000, gain};
      ADDRESS_HYST:   read_data = {3'b000, hyst};
      ADDRESS_CAP:    read_data = cap;
      ADDRESS_TUNE:   read_data = {2'b00, done, busy, 1'b0};
      ADDRESS_WINDOW: read_data = window;
      default:        read_data = 5'b00000;
    endcase
  end

endmodule
