// ----------------------------------------------------------------------------
// boslf_trim_reg_reset_tb.sv  unknown outputs from power-up through reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module boslf_trim_reg_reset_tb;

  localparam int HELD_CYCLES     = 8;
  localparam int RELEASED_CYCLES = 8;

  // No initial values: every net and register starts unknown
  logic       clk;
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

  int unknown_outputs = 0;
  int samples         = 0;

  task automatic sample_outputs();
    samples++;
    foreach (t[i])
      if ($isunknown(t[i]))
        unknown_outputs++;
    if ($isunknown(locked))
      unknown_outputs++;
  endtask

  initial begin
    #15;

    // Reset from the unknown state, clock still stopped and inputs unknown
    rst_n = 1'b0;
    #1;
    sample_outputs();

    // Reset held with the clock running
    clk = 1'b0;
    repeat (HELD_CYCLES) begin
      #10 clk = 1'b1;
      #1  sample_outputs();
      #9  clk = 1'b0;
    end

    // Release with the bus idle, before any write
    write = 1'b0;
    lock  = 1'b0;
    #5  rst_n = 1'b1;
    #1  sample_outputs();
    repeat (RELEASED_CYCLES) begin
      #4  clk = 1'b1;
      #1  sample_outputs();
      #9  clk = 1'b0;
      #6;
    end

    if (samples != 2 + HELD_CYCLES + RELEASED_CYCLES) begin
      $display("reset test took %0d samples", samples);
      unknown_outputs++;
    end

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
