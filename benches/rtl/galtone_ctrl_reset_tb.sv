// Reset test of galtone_ctrl: from unknown inputs, and again from written codes with a search
// running, every output bit known and at its default.
`timescale 1ns/1ps

module galtone_ctrl_reset_tb;

  localparam realtime PERIOD = 50.0;  // 20 MHz

  logic       clk;
  logic       rst_n;
  logic       write;
  logic [2:0] address;
  logic [4:0] write_data;
  logic       tune_out;
  logic [4:0] read_data;
  logic [1:0] gain;
  logic [1:0] hyst;
  logic [4:0] cap;
  logic       tune_enable;
  logic       tune_reset;
  logic       tune_integrate;
  logic       tune_chop;

  galtone_ctrl dut (
    .clk(clk), .rst_n(rst_n), .write(write), .address(address), .write_data(write_data),
    .tune_out(tune_out), .read_data(read_data), .gain(gain), .hyst(hyst), .cap(cap),
    .tune_enable(tune_enable), .tune_reset(tune_reset), .tune_integrate(tune_integrate),
    .tune_chop(tune_chop)
  );

  localparam logic [1:0] GAIN_DEFAULT   = 2'b11;
  localparam logic [1:0] HYST_DEFAULT   = 2'b00;
  localparam logic [4:0] CAP_DEFAULT    = 5'b10000;
  localparam logic [4:0] WINDOW_DEFAULT = 5'd16;
  localparam logic [3:0] TUNE_IDLE      = 4'b0000;  // {enable, reset, integrate, chop}

  int unknown_bits = 0;
  int bits_checked = 0;
  int failures     = 0;

  // CHECKS
  task automatic count_unknown(input string name, input logic [4:0] value, input int width);
    for (int bit_index = 0; bit_index < width; bit_index++) begin
      bits_checked++;
      if ($isunknown(value[bit_index])) begin
        unknown_bits++;
        $display("unknown at %t: %s[%0d] = %b", $realtime, name, bit_index, value[bit_index]);
      end
    end
  endtask

  task automatic expect_value(input string name, input logic [4:0] seen, input logic [4:0] expected);
    if (seen !== expected) begin
      failures++;
      $display("wrong at %t: %s = %b, expected %b", $realtime, name, seen, expected);
    end
  endtask

  task automatic check_outputs(input logic [1:0] gain_expected, input logic [1:0] hyst_expected,
                               input logic [4:0] cap_expected, input logic [3:0] tune_expected);
    logic [4:0] tune;
    tune = {1'b0, tune_enable, tune_reset, tune_integrate, tune_chop};
    count_unknown("gain", {3'b000, gain}, 2);
    count_unknown("hyst", {3'b000, hyst}, 2);
    count_unknown("cap", cap, 5);
    count_unknown("tune_enable, tune_reset, tune_integrate, tune_chop", tune, 4);
    expect_value("gain", {3'b000, gain}, {3'b000, gain_expected});
    expect_value("hyst", {3'b000, hyst}, {3'b000, hyst_expected});
    expect_value("cap", cap, cap_expected);
    expect_value("tune_enable, tune_reset, tune_integrate, tune_chop", tune, {1'b0, tune_expected});
  endtask

  // Every address in turn, driven after a falling clock edge and read before the next rising one.
  // The tuning register reads busy and done, 0 with no search since reset.
  task automatic check_every_address(input logic [1:0] gain_expected, input logic [1:0] hyst_expected,
                                     input logic [4:0] cap_expected, input logic [4:0] window_expected);
    logic [4:0] expected;
    for (int where = 0; where < 8; where++) begin
      case (where)
        0:       expected = {3'b000, gain_expected};
        1:       expected = {3'b000, hyst_expected};
        2:       expected = cap_expected;
        4:       expected = window_expected;
        default: expected = 5'b00000;
      endcase
      @(negedge clk);
      #5 address = where;
      #10;
      check_outputs(gain_expected, hyst_expected, cap_expected, TUNE_IDLE);
      count_unknown($sformatf("read_data at %0d", where), read_data, 5);
      expect_value($sformatf("read_data at %0d", where), read_data, expected);
    end
  endtask

  task automatic write_register(input logic [2:0] where, input logic [4:0] data);
    @(negedge clk);
    #5;
    write = 1'b1;
    address = where;
    write_data = data;
    @(negedge clk);
    #5 write = 1'b0;
  endtask

  // Inputs go unknown, reset is asserted between clock edges and held over clock edges with the
  // inputs still unknown, and is released between edges once the inputs are defined.
  task automatic reset_from_unknown_inputs();
    {write, address, write_data, tune_out} = 'x;
    #13.7 rst_n = 1'b0;
    #2;
    check_outputs(GAIN_DEFAULT, HYST_DEFAULT, CAP_DEFAULT, TUNE_IDLE);
    repeat (3) @(posedge clk);
    #3;
    check_outputs(GAIN_DEFAULT, HYST_DEFAULT, CAP_DEFAULT, TUNE_IDLE);
    #8;
    write = 1'b0;
    address = 3'd0;
    write_data = 5'd0;
    tune_out = 1'b0;
    #9.4 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    check_every_address(GAIN_DEFAULT, HYST_DEFAULT, CAP_DEFAULT, WINDOW_DEFAULT);
  endtask

  // CLOCK
  // Unknown for the first 40 ns, then 20 MHz.
  initial begin
    clk = 1'bx;
    #40 clk = 1'b0;
    forever #(PERIOD / 2) clk = ~clk;
  end

  initial begin
    $timeformat(-9, 3, " ns", 0);
    rst_n = 1'bx;
    reset_from_unknown_inputs();

    write_register(3'd0, 5'b11100);
    write_register(3'd1, 5'b00010);
    write_register(3'd2, 5'b01111);
    write_register(3'd4, 5'b00101);
    for (int where = 5; where < 8; where++) write_register(where, 5'b10101);
    check_every_address(2'b00, 2'b10, 5'b01111, 5'b00101);

    // A search started and held in its first window (64 clocks of wake, 8 of settle, then 10 of
    // the 106-clock window), with tune_out unknown, then reset.
    write_register(3'd3, 5'b00001);
    tune_out = 1'bx;
    repeat (80) @(posedge clk);
    #5;
    check_outputs(2'b00, 2'b10, 5'b10000, 4'b1010);
    address = 3'd3;
    #1 expect_value("read_data at 3", read_data, 5'b00010);
    reset_from_unknown_inputs();

    $display("bits_checked = %0d", bits_checked);
    $display("failures = %0d", failures);
    $display("unknown_after_reset = %0d", unknown_bits);
    $finish;
  end

endmodule
