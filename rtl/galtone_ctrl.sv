// Control registers of the Galtone I channel, which hold the preamp gain, hysteresis and filter capacitor codes.
`timescale 1ns/1ps

module galtone_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       write,       // one clock wide
  input  logic [1:0] address,
  input  logic [4:0] write_data,
  output logic [4:0] read_data,
  output logic [1:0] gain,
  output logic [1:0] hyst,
  output logic [4:0] cap
);

  localparam logic [1:0] ADDRESS_GAIN = 2'd0;
  localparam logic [1:0] ADDRESS_HYST = 2'd1;
  localparam logic [1:0] ADDRESS_CAP  = 2'd2;

  localparam logic [1:0] GAIN_RESET = 2'b11;    // maximum gain
  localparam logic [1:0] HYST_RESET = 2'b00;    // 45 mV window
  localparam logic [4:0] CAP_RESET  = 5'b10000; // mid code

  logic [1:0] gain_written;
  logic [1:0] hyst_written;
  logic [4:0] cap_written;
  logic       apply;

  // WRITTEN REGISTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain_written <= GAIN_RESET;
      hyst_written <= HYST_RESET;
      cap_written  <= CAP_RESET;
      apply        <= 1'b0;
    end else begin
      apply <= write;
      if (write) begin
        case (address)
          ADDRESS_GAIN: gain_written <= write_data[1:0];
          ADDRESS_HYST: hyst_written <= write_data[1:0];
          ADDRESS_CAP:  cap_written  <= write_data;
          default: ;
        endcase
      end
    end
  end

  // CODES TO THE IP
  // Every code bit moves on the same edge, one clock after the write, so that the
  // capacitor bank never sees a mix of its old and new code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain <= GAIN_RESET;
      hyst <= HYST_RESET;
      cap  <= CAP_RESET;
    end else if (apply) begin
      gain <= gain_written;
      hyst <= hyst_written;
      cap  <= cap_written;
    end
  end

  // READ-BACK
  always_comb begin
    case (address)
      ADDRESS_GAIN: read_data = {3'b000, gain};
      ADDRESS_HYST: read_data = {3'b000, hyst};
      ADDRESS_CAP:  read_data = cap;
      default:      read_data = 5'b00000;
    endcase
  end

endmodule
