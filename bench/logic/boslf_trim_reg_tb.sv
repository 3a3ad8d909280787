// ----------------------------------------------------------------------------
// boslf_trim_reg_tb.sv  self-checking trim register testbench
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module boslf_trim_reg_tb;

  localparam int          CYCLES     = 4000;
  localparam int          SEED       = 20240611;
  localparam logic [3:0]  RESET_CODE = 4'b1000;
  localparam int          SHOWN      = 10;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       write;
  logic [3:0] write_data;
  logic       lock;
  logic [3:0] t;
  logic       locked;

  boslf_trim_reg dut (
    .clk        (clk),
    .rst_n      (rst_n),
    .write      (write),
    .write_data (write_data),
    .lock       (lock),
    .t          (t),
    .locked     (locked)
  );

  always #10 clk = ~clk;

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------

  logic [3:0] model_code;
  logic       model_locked;

  task automatic model_reset();
    model_code   = RESET_CODE;
    model_locked = 1'b0;
  endtask

  task automatic model_clock();
    if (!rst_n) begin
      model_reset();
    end else if (!model_locked) begin
      if (write)
        model_code = write_data;
      if (lock)
        model_locked = 1'b1;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Checks
  // ---------------------------------------------------------------------------

  int failures = 0;
  int checks   = 0;
  int loaded   = 0;
  int ignored  = 0;
  int locks    = 0;
  int unlocks  = 0;

  task automatic compare(input string step);
    checks++;
    if (t !== model_code || locked !== model_locked) begin
      failures++;
      if (failures <= SHOWN)
        $display("mismatch at %0t ns (%s): t %b locked %b, expected t %b locked %b",
                 $time, step, t, locked, model_code, model_locked);
    end
  endtask

  // Drive inputs after the falling edge, then predict and compare after the rising one
  task automatic cycle(input logic reset_in, input logic write_in,
                       input logic [3:0] data_in, input logic lock_in, input string step);
    @(negedge clk);
    rst_n      = !reset_in;
    write      = write_in;
    write_data = data_in;
    lock       = lock_in;

    // The reset is asynchronous, so it must show before the next edge
    #1;
    if (reset_in) begin
      if (model_locked)
        unlocks++;
      model_reset();
      compare({step, ", reset asserted"});
    end

    @(posedge clk);
    if (rst_n && write)
      if (model_locked) ignored++; else loaded++;
    if (rst_n && lock && !model_locked)
      locks++;
    model_clock();
    #1;
    compare(step);
  endtask

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  int         seed = SEED;
  int         draw;
  logic       reset_draw;
  logic       write_draw;
  logic       lock_draw;
  logic [3:0] data_draw;

  initial begin
    rst_n      = 1'b0;
    write      = 1'b0;
    write_data = 4'b0000;
    lock       = 1'b0;
    model_reset();

    // directed: trim, lock, ignored write, reset, reload
    cycle(1'b1, 1'b0, 4'b0000, 1'b0, "reset");
    cycle(1'b0, 1'b0, 4'b0000, 1'b0, "release");
    cycle(1'b0, 1'b1, 4'b0101, 1'b0, "trim");
    cycle(1'b0, 1'b0, 4'b0000, 1'b1, "lock");
    cycle(1'b0, 1'b1, 4'b1110, 1'b0, "write while locked");
    cycle(1'b0, 1'b1, 4'b0011, 1'b1, "write and lock while locked");
    cycle(1'b1, 1'b1, 4'b0001, 1'b0, "reset while locked");
    cycle(1'b0, 1'b0, 4'b0000, 1'b0, "release");
    cycle(1'b0, 1'b1, 4'b0101, 1'b0, "reload");
    cycle(1'b0, 1'b1, 4'b1111, 1'b1, "write and lock");
    cycle(1'b0, 1'b1, 4'b0000, 1'b0, "write while locked");

    // fixed-seed random writes, locks and resets
    repeat (CYCLES) begin
      draw       = $random(seed);
      reset_draw = (draw[7:0] < 3);
      write_draw = draw[8];
      lock_draw  = (draw[15:10] == 6'd0);
      data_draw  = draw[19:16];
      cycle(reset_draw, write_draw, data_draw, lock_draw, "random");
    end

    // Every case must have been reached, or the bench proves nothing
    if (loaded == 0 || ignored == 0 || locks == 0 || unlocks == 0 || checks < CYCLES) begin
      $display("coverage short: %0d loaded, %0d ignored, %0d locks, %0d resets while locked, %0d checks",
               loaded, ignored, locks, unlocks, checks);
      failures++;
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
