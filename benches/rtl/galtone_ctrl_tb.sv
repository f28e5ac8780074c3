// Self-checking bench of galtone_ctrl: fixed-seed register traffic, tuning searches against a
// comparator model, and resets, against a reference model.
`timescale 1ns/1ps

module galtone_ctrl_tb;

  localparam int      TRAFFIC_CYCLES  = 8000;  // full-rate traffic, starts included
  localparam int      SEARCHES        = 64;    // searches under quiet traffic, after three directed
  localparam int      SEED            = 7411;
  localparam int      COMPARATOR_SEED = 2903;
  localparam realtime PERIOD = 50.0;  // 20 MHz
  localparam realtime DRIVE  = 10.0;  // inputs change after the rising edge
  localparam realtime SAMPLE = 40.0;  // outputs compared before the next one
  localparam int      SHOWN  = 20;    // mismatches printed in full

  // Search timing in clocks: wake, then per bit settle, window N = 96 + 2k, hold.
  localparam int WAKE   = 64;
  localparam int SETTLE = 8;
  localparam int HOLD   = 4;

  logic       clk        = 1'b0;
  logic       rst_n      = 1'b0;
  logic       write      = 1'b0;
  logic [2:0] address    = 3'd0;
  logic [4:0] write_data = 5'd0;
  logic       tune_out   = 1'b0;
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

  always #(PERIOD / 2) clk = ~clk;

  int seed = SEED;

  function automatic int draw(input int range);
    return $unsigned($random(seed)) % range;
  endfunction

  // REFERENCE MODEL
  // Registers 0 to 2 are kept twice: the value last written, and the value on the IP's pins. A
  // write reaches the pins on the clock edge after the one that takes it, and all three codes move
  // then, except the cap pins while a search runs. The window (4) has no pins.
  //
  // A search counts the edges since the one that took its start: 64 of wake, then one trial a bit
  // of 8 + N + 4. On the edge that starts a trial the cap pins take the bits decided so far, the
  // trial bit 1 and the bits under it 0; on the edge that ends it the trial bit stays if the trial
  // code is at most the comparator's trip code. The fifth ends the search, with its code in the
  // cap register.
  logic [4:0] written [0:4];
  logic [4:0] on_pins [0:2];
  logic       write_taken;
  logic       busy;
  logic       done;
  int         search_clock;
  int         window_clocks;      // N of the search that runs or ran last
  int         trip;               // the comparator's trip code for that search
  int         next_trip = -1;     // trip code of the next start, or -1 for a drawn one

  int searches = 0;
  int searches_completed = 0;
  int searches_aborted_by_write = 0;
  int searches_aborted_by_reset = 0;
  int starts_while_busy = 0;
  int window_writes_in_search = 0;
  int trips_completed [0:31];
  int trip_codes = 0;

  function automatic logic [4:0] width_mask(input int register);
    return register == 0 || register == 1 ? 5'b00011 : 5'b11111;
  endfunction

  function automatic int trial_clocks();
    return SETTLE + window_clocks + HOLD;
  endfunction

  // {tune_enable, tune_reset, tune_integrate, tune_chop}
  function automatic logic [3:0] model_tune();
    int into;
    if (!busy) return 4'b0000;
    if (search_clock < WAKE) return 4'b1100;
    into = (search_clock - WAKE) % trial_clocks();
    if (into < SETTLE) return 4'b1100;
    if (into < SETTLE + window_clocks / 2) return 4'b1010;
    if (into < SETTLE + window_clocks) return 4'b1011;
    return 4'b1000;
  endfunction

  task automatic model_reset();
    written[0] = 5'b00011;  // gain 11
    written[1] = 5'b00000;  // hyst 00
    written[2] = 5'b10000;  // cap 10000
    written[3] = 5'b00000;
    written[4] = 5'd16;     // window k = 16, N = 128
    for (int register = 0; register < 3; register++) on_pins[register] = written[register];
    write_taken = 1'b0;
    if (busy) searches_aborted_by_reset++;
    busy = 1'b0;
    done = 1'b0;
  endtask

  task automatic model_clock(input logic take, input logic [2:0] where, input logic [4:0] data);
    logic was_busy;
    int   decided;
    was_busy = busy;

    if (write_taken) begin
      on_pins[0] = written[0];
      on_pins[1] = written[1];
      if (!was_busy) on_pins[2] = written[2];
    end

    if (was_busy && take && where == 3'd2) begin
      busy = 1'b0;
      searches_aborted_by_write++;
    end else if (was_busy) begin
      search_clock++;
      if (search_clock >= WAKE && (search_clock - WAKE) % trial_clocks() == 0) begin
        decided = (search_clock - WAKE) / trial_clocks();
        if (decided == 0) begin
          on_pins[2] = 5'b10000;
        end else begin
          if (on_pins[2] > trip) on_pins[2][5 - decided] = 1'b0;
          if (decided < 5) begin
            on_pins[2][4 - decided] = 1'b1;
          end else begin
            written[2] = on_pins[2];
            busy = 1'b0;
            done = 1'b1;
            searches_completed++;
            trips_completed[trip]++;
          end
        end
      end
    end else if (take && where == 3'd3 && data[0]) begin
      busy = 1'b1;
      done = 1'b0;
      search_clock = 0;
      window_clocks = 96 + 2 * written[4];
      trip = next_trip >= 0 ? next_trip : draw(32);
      next_trip = -1;
      searches++;
    end

    if (was_busy && take && where == 3'd3 && data[0]) starts_while_busy++;
    if (was_busy && take && where == 3'd4) window_writes_in_search++;
    if (take && where <= 3'd4 && where != 3'd3) written[where] = data & width_mask(where);
    write_taken = take;
  endtask

  function automatic logic [4:0] model_read(input logic [2:0] where);
    case (where)
      3'd0, 3'd1, 3'd2: return on_pins[where];
      3'd3:             return {2'b00, done, busy, 1'b0};
      3'd4:             return written[4];
      default:          return 5'b00000;
    endcase
  endfunction

  // CHECKS
  int failures = 0;
  int cycle    = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= SHOWN) $display("mismatch at %t, cycle %0d: %s", $realtime, cycle, what);
  endtask

  task automatic compare(input string name, input logic [4:0] seen, input logic [4:0] expected);
    if (seen !== expected) fail($sformatf("%s = %b, model %b", name, seen, expected));
  endtask

  task automatic check_outputs();
    compare("gain", {3'b000, gain}, on_pins[0]);
    compare("hyst", {3'b000, hyst}, on_pins[1]);
    compare("cap", cap, on_pins[2]);
    compare("tune", {1'b0, tune_enable, tune_reset, tune_integrate, tune_chop}, {1'b0, model_tune()});
    compare($sformatf("read_data at %0d", address), read_data, model_read(address));
  endtask

  // COMPARATOR MODEL
  // galtone_tune's comparator as the controller sees it. From the end of each window it answers the
  // trial code on the cap pins against the trip code: 1 while the code is at most the trip code (the
  // replica is still above a Vt and asks for more capacitance), 2.5 to 95.5 ns after the edge that
  // ended the window, and it holds the answer until the next settle. At any other time it gives the
  // wrong answer for the code on the pins, so that a decision taken from outside the hold fails. It
  // checks that each window lasts N clocks, with tune_chop low for the first N/2 and high for the
  // second N/2, and that tune_chop is never high outside a window.
  int   comparator_seed = COMPARATOR_SEED;
  int   windows_checked = 0;
  int   window_high = 0;     // clocks of the window so far
  int   chop_high = 0;       // of which with tune_chop high
  logic chop_fell = 1'b0;    // tune_chop fell inside the window
  logic was_integrating = 1'b0;
  logic answer;

  always @(posedge clk) begin
    #1;
    answer = cap <= trip;
    if (tune_chop && !tune_integrate) fail("tune_chop high outside a window");
    if (tune_enable && tune_integrate) begin
      if (!tune_chop && chop_high > 0) chop_fell = 1'b1;
      window_high++;
      if (tune_chop) chop_high++;
    end else begin
      if (tune_enable && was_integrating) begin
        windows_checked++;
        if (window_high != window_clocks || chop_high != window_clocks / 2 || chop_fell)
          fail($sformatf("window of %0d clocks with tune_chop high for the last %0d, model %0d and %0d",
                         window_high, chop_high, window_clocks, window_clocks / 2));
        tune_out <= #(2.5 + ($unsigned($random(comparator_seed)) % 94)) answer;
      end
      window_high = 0;
      chop_high = 0;
      chop_fell = 1'b0;
    end
    if (!tune_enable || tune_reset || tune_integrate)
      tune_out <= #(1.5 + ($unsigned($random(comparator_seed)) % 44)) !answer;
    was_integrating = tune_enable && tune_integrate;
  end

  // STIMULUS
  typedef enum {TRAFFIC, QUIET, GAP, DIRECTED} drive_t;

  int          writes = 0;
  int          reads = 0;
  int          resets = 0;
  int          resets_before_load = 0;  // between a write and its load edge
  int          back_to_back = 0;
  int          same_register = 0;
  int          reads_by_address [0:7];
  int          writes_by_address [0:7];
  int          reset_cycles_left = 0;
  logic        last_write = 1'b0;
  logic [2:0]  last_address = 3'd0;
  logic        directed_write = 1'b0;
  logic [2:0]  directed_address = 3'd0;
  logic [4:0]  directed_data = 5'd0;
  realtime     reset_at;
  realtime     release_at;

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

  // TRAFFIC: writes on 55% of the clocks to any of the eight addresses; after a write, one clock in
  // five writes the same register again.
  // QUIET, while a search runs: a write on one clock in eight to any register but cap, starts
  // included, and a read on the others.
  // GAP, between searches: a write on one clock in four to any register, with no start.
  task automatic next_inputs(input drive_t drive);
    int choice;
    case (drive)
      TRAFFIC: begin
        choice = draw(100);
        write = choice >= 45;
        address = (last_write && choice < 65) ? last_address : draw(8);
        if (write) write_data = draw(32);
      end
      QUIET: begin
        write = draw(8) == 0;
        address = draw(write ? 7 : 8);
        if (write && address >= 3'd2) address++;
        if (write) write_data = draw(32);
      end
      GAP: begin
        write = draw(4) == 0;
        address = draw(8);
        if (write) write_data = address == 3'd3 ? draw(16) << 1 : draw(32);
      end
      DIRECTED: begin
        write = directed_write;
        address = directed_address;
        write_data = directed_data;
      end
    endcase
    count_inputs();
  endtask

  // One clock: the model takes the edge, new inputs follow, a reset may be asserted or released
  // within the cycle, and the outputs are compared before the next edge. A reset is asserted when
  // reset_here is set and none is under way.
  task automatic one_cycle(input drive_t drive, input logic reset_here);
    realtime elapsed;
    @(posedge clk);
    cycle++;
    if (rst_n) model_clock(write, address, write_data);
    #(DRIVE);
    next_inputs(drive);
    elapsed = DRIVE;

    if (rst_n && reset_cycles_left == 0 && reset_here) begin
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

  task automatic directed(input logic take, input logic [2:0] where, input logic [4:0] data);
    directed_write = take;
    directed_address = where;
    directed_data = data;
    one_cycle(DIRECTED, 1'b0);
  endtask

  // One search: its start, then quiet traffic until it ends. By plan, a cap write or a reset comes
  // on a drawn clock of it, from the edge after the start to the edge that would end it; a
  // completed search may see a start on its last edge, which is ignored. trip_code and window_k
  // of -1 are drawn.
  localparam int COMPLETE = 0, ABORT_BY_WRITE = 1, ABORT_BY_RESET = 2;

  task automatic run_search(input int plan, input int trip_code, input int window_k);
    int length;
    int abort_at;
    int clocks;
    if (window_k >= 0) directed(1'b1, 3'd4, window_k);
    repeat (draw(12)) one_cycle(GAP, 1'b0);
    while (!rst_n) one_cycle(GAP, 1'b0);
    next_trip = trip_code;
    directed(1'b1, 3'd3, (draw(16) << 1) | 1);
    length = WAKE + 5 * (SETTLE + 96 + 2 * written[4] + HOLD);
    abort_at = 1 + draw(length);
    clocks = 0;
    do begin
      clocks++;
      if (plan == ABORT_BY_WRITE && clocks == abort_at)
        directed(1'b1, 3'd2, draw(32));
      else if (plan == COMPLETE && clocks == length && draw(2) == 0)
        directed(1'b1, 3'd3, 5'b00001);
      else
        one_cycle(QUIET, plan == ABORT_BY_RESET && clocks == abort_at);
    end while (busy || clocks == 1);
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);
    for (int where = 0; where < 8; where++) begin
      reads_by_address[where] = 0;
      writes_by_address[where] = 0;
    end
    for (int code = 0; code < 32; code++) trips_completed[code] = 0;
    busy = 1'b0;
    model_reset();
    #(2.1 * PERIOD) rst_n = 1'b1;

    // Directed opening: one write and its load, every address on consecutive clocks, then one
    // register three times in a row.
    directed(1'b1, 3'd0, 5'b00001);
    directed(1'b0, 3'd0, 5'b00000);
    directed(1'b0, 3'd0, 5'b00000);
    directed(1'b1, 3'd1, 5'b11110);
    directed(1'b1, 3'd2, 5'b00101);
    directed(1'b1, 3'd0, 5'b00010);
    directed(1'b1, 3'd3, 5'b11110);
    directed(1'b1, 3'd4, 5'b10011);
    directed(1'b1, 3'd5, 5'b11111);
    directed(1'b1, 3'd6, 5'b11111);
    directed(1'b1, 3'd7, 5'b11111);
    directed(1'b0, 3'd3, 5'b00000);
    directed(1'b1, 3'd2, 5'b11000);
    directed(1'b1, 3'd2, 5'b00111);
    directed(1'b1, 3'd2, 5'b01010);
    for (int where = 7; where >= 0; where--) directed(1'b0, where, 5'b00000);

    repeat (TRAFFIC_CYCLES) one_cycle(TRAFFIC, draw(64) == 0);
    repeat (3) one_cycle(GAP, 1'b0);

    // The shortest and longest windows at the ends of the code range, then drawn searches.
    run_search(COMPLETE, 0, 0);
    run_search(COMPLETE, 31, 31);
    run_search(COMPLETE, 15, 16);
    for (int search = 0; search < SEARCHES; search++)
      run_search(draw(4) < 2 ? COMPLETE : draw(2) == 0 ? ABORT_BY_WRITE : ABORT_BY_RESET, -1, -1);
    repeat (8) one_cycle(GAP, 1'b0);

    $display("cycles = %0d", cycle);
    $display("writes = %0d", writes);
    $display("reads = %0d", reads);
    $display("resets = %0d", resets);
    $display("resets_before_load = %0d", resets_before_load);
    $display("back_to_back_writes = %0d", back_to_back);
    $display("same_register_writes = %0d", same_register);
    for (int where = 0; where < 8; where++)
      $display("writes_address%0d = %0d", where, writes_by_address[where]);
    for (int where = 0; where < 8; where++)
      $display("reads_address%0d = %0d", where, reads_by_address[where]);
    $display("searches = %0d", searches);
    $display("searches_completed = %0d", searches_completed);
    $display("searches_aborted_by_write = %0d", searches_aborted_by_write);
    $display("searches_aborted_by_reset = %0d", searches_aborted_by_reset);
    $display("starts_while_busy = %0d", starts_while_busy);
    $display("window_writes_in_search = %0d", window_writes_in_search);
    $display("windows_checked = %0d", windows_checked);
    for (int code = 0; code < 32; code++) trip_codes += trips_completed[code] > 0;
    $display("trip_codes_completed = %0d", trip_codes);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
