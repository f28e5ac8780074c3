// Self-checking bench of galtone_ctrl: fixed-seed register traffic and resets against a reference model.
`timescale 1ns/1ps

module galtone_ctrl_tb;

  localparam int      CYCLES = 8000;
  localparam int      SEED   = 7411;
  localparam realtime PERIOD = 50.0;  // 20 MHz
  localparam realtime DRIVE  = 10.0;  // inputs change after the rising edge
  localparam realtime SAMPLE = 40.0;  // outputs compared before the next one
  localparam int      SHOWN  = 20;    // mismatches printed in full

  logic       clk        = 1'b0;
  logic       rst_n      = 1'b0;
  logic       write      = 1'b0;
  logic [1:0] address    = 2'd0;
  logic [4:0] write_data = 5'd0;
  logic [4:0] read_data;
  logic [1:0] gain;
  logic [1:0] hyst;
  logic [4:0] cap;

  galtone_ctrl dut (
    .clk(clk), .rst_n(rst_n), .write(write), .address(address), .write_data(write_data),
    .read_data(read_data), .gain(gain), .hyst(hyst), .cap(cap)
  );

  always #(PERIOD / 2) clk = ~clk;

  // REFERENCE MODEL
  // Each register is kept twice: the value last written, and the value on the IP's pins. A write
  // reaches the pins on the clock edge after the one that takes it, and all three codes move then.
  logic [4:0] written [0:2];
  logic [4:0] on_pins [0:2];
  logic       write_taken;

  function automatic logic [4:0] width_mask(input int register);
    return register == 2 ? 5'b11111 : 5'b00011;
  endfunction

  function automatic logic [4:0] default_code(input int register);
    case (register)
      0:       return 5'b00011;  // gain 11
      1:       return 5'b00000;  // hyst 00
      default: return 5'b10000;  // cap 10000
    endcase
  endfunction

  task automatic model_reset();
    for (int register = 0; register < 3; register++) begin
      written[register] = default_code(register);
      on_pins[register] = default_code(register);
    end
    write_taken = 1'b0;
  endtask

  task automatic model_clock(input logic take, input logic [1:0] where, input logic [4:0] data);
    if (write_taken)
      for (int register = 0; register < 3; register++) on_pins[register] = written[register];
    if (take && where != 2'd3) written[where] = data & width_mask(where);
    write_taken = take && where != 2'd3;
  endtask

  function automatic logic [4:0] model_read(input logic [1:0] where);
    return where == 2'd3 ? 5'b00000 : on_pins[where];
  endfunction

  // CHECKS
  int failures = 0;
  int cycle    = 0;

  task automatic compare(input string name, input logic [4:0] seen, input logic [4:0] expected);
    if (seen !== expected) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch at %t, cycle %0d: %s = %b, model %b", $realtime, cycle, name, seen, expected);
    end
  endtask

  task automatic check_outputs();
    compare("gain", {3'b000, gain}, on_pins[0]);
    compare("hyst", {3'b000, hyst}, on_pins[1]);
    compare("cap", cap, on_pins[2]);
    compare($sformatf("read_data at %0d", address), read_data, model_read(address));
  endtask

  // STIMULUS
  int          seed = SEED;
  int          writes = 0;
  int          reads = 0;
  int          resets = 0;
  int          resets_before_load = 0;  // between a write and its load edge
  int          back_to_back = 0;
  int          same_register = 0;
  int          reads_by_address [0:3];
  int          writes_by_address [0:3];
  int          reset_cycles_left = 0;
  logic        last_write = 1'b0;
  logic [1:0]  last_address = 2'd0;
  realtime     reset_at;
  realtime     release_at;

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // Reset edges fall from DRIVE + 1 ns to SAMPLE - 2 ns after a rising clock edge, on a 1 ps grid,
  // so that none meets an active edge.
  function automatic realtime reset_offset();
    return DRIVE + 1.0 + draw(27000) * 0.001;
  endfunction

  task automatic count_inputs();
    if (write) begin
      writes++;
      writes_by_address[address]++;
      if (last_write) back_to_back++;
      if (last_write && address == last_address) same_register++;
    end else begin
      reads++;
      reads_by_address[address]++;
    end
    last_write = write;
    last_address = address;
  endtask

  // Writes take 55% of the clocks. After a write, one clock in five writes the same register again.
  task automatic next_inputs();
    int choice;
    choice = draw(100);
    if (choice < 45) begin
      write = 1'b0;
      address = draw(4);
    end else begin
      write = 1'b1;
      address = (last_write && choice < 65) ? last_address : draw(4);
      write_data = draw(32);
    end
    count_inputs();
  endtask

  // One clock: the model takes the edge, new inputs follow, a reset may be asserted or released
  // within the cycle, and the outputs are compared before the next edge.
  task automatic one_cycle();
    realtime elapsed;
    @(posedge clk);
    cycle++;
    if (rst_n) model_clock(write, address, write_data);
    #(DRIVE);
    next_inputs();
    elapsed = DRIVE;

    if (rst_n && reset_cycles_left == 0 && draw(64) == 0) begin
      reset_at = reset_offset();
      #(reset_at - elapsed);
      elapsed = reset_at;
      rst_n = 1'b0;
      if (write_taken) resets_before_load++;
      model_reset();
      resets++;
      reset_cycles_left = draw(3);
      if (reset_cycles_left == 0) begin
        release_at = reset_at + 1.0 + (SAMPLE - 2.0 - reset_at) * draw(1000) * 0.001;
        #(release_at - elapsed);
        elapsed = release_at;
        rst_n = 1'b1;
      end
    end else if (!rst_n) begin
      if (reset_cycles_left > 0) reset_cycles_left--;
      if (reset_cycles_left == 0) begin
        release_at = reset_offset();
        #(release_at - elapsed);
        elapsed = release_at;
        rst_n = 1'b1;
      end
    end

    #(SAMPLE - elapsed);
    check_outputs();
  endtask

  // Directed opening: one write and its load, the three registers and the unused address on
  // consecutive clocks, then one register three times in a row.
  task automatic directed(input logic take, input logic [1:0] where, input logic [4:0] data);
    @(posedge clk);
    cycle++;
    if (rst_n) model_clock(write, address, write_data);
    #(DRIVE);
    write = take;
    address = where;
    write_data = data;
    count_inputs();
    #(SAMPLE - DRIVE);
    check_outputs();
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    for (int where = 0; where < 4; where++) begin
      reads_by_address[where] = 0;
      writes_by_address[where] = 0;
    end
    model_reset();
    #(2.1 * PERIOD) rst_n = 1'b1;

    directed(1'b1, 2'd0, 5'b00001);
    directed(1'b0, 2'd0, 5'b00000);
    directed(1'b0, 2'd0, 5'b00000);
    directed(1'b1, 2'd1, 5'b11110);
    directed(1'b1, 2'd2, 5'b00101);
    directed(1'b1, 2'd0, 5'b00010);
    directed(1'b1, 2'd3, 5'b11111);
    directed(1'b0, 2'd3, 5'b00000);
    directed(1'b1, 2'd2, 5'b11000);
    directed(1'b1, 2'd2, 5'b00111);
    directed(1'b1, 2'd2, 5'b01010);
    directed(1'b0, 2'd2, 5'b00000);
    directed(1'b0, 2'd1, 5'b00000);
    directed(1'b0, 2'd0, 5'b00000);

    repeat (CYCLES) one_cycle();

    $display("cycles = %0d", cycle);
    $display("writes = %0d", writes);
    $display("reads = %0d", reads);
    $display("resets = %0d", resets);
    $display("resets_before_load = %0d", resets_before_load);
    $display("back_to_back_writes = %0d", back_to_back);
    $display("same_register_writes = %0d", same_register);
    for (int where = 0; where < 4; where++)
      $display("writes_address%0d = %0d", where, writes_by_address[where]);
    for (int where = 0; where < 4; where++)
      $display("reads_address%0d = %0d", where, reads_by_address[where]);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
