// Reset testbench of the self-test sequencer with unknown inputs.
`timescale 1ps / 1ps

module lp60_selftest_reset_tb;

  localparam time Period = 4000;  // 250 MHz st_clk
  localparam time InputStep = 1300;  // input changes, not locked to the clock

  logic st_clk = 1'b0;
  logic st_rst_n = 1'bx;
  logic st_start = 1'bx;
  logic cmp_out = 1'bx;
  logic test_en, data_test, pd_test, st_done, st_pass;

  logic start_free = 1'b1;  // st_start walks through x, 0 and 1
  logic cmp_free = 1'b1;  // cmp_out does the same
  int step = 0;
  int checks = 0;
  int unknowns = 0;

  lp60_selftest dut (
      .st_clk,
      .st_rst_n,
      .st_start,
      .cmp_out,
      .test_en,
      .data_test,
      .pd_test,
      .st_done,
      .st_pass
  );

  always #(Period / 2) st_clk = ~st_clk;

  // FREE INPUTS
  function automatic logic level(input int index);
    case (index % 3)
      0: return 1'bx;
      1: return 1'b0;
      default: return 1'b1;
    endcase
  endfunction

  always #(InputStep) begin
    step++;
    if (start_free) st_start = level(step);
    if (cmp_free) cmp_out = level(step / 2);
  end

  // OUTPUT CHECK
  task automatic check(input string phase);
    logic [4:0] outputs;
    outputs = {test_en, data_test, pd_test, st_done, st_pass};
    checks++;
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknowns++;
        $display("%0t ps %s: output %0d of {test_en, data_test, pd_test, st_done, st_pass} is %b", $time, phase,
                 4 - bit_index, outputs[bit_index]);
      end
    end
  endtask

  task automatic check_cycles(input string phase, input int cycles);
    repeat (cycles) begin
      @(negedge st_clk);
      check(phase);
    end
  endtask

  // Reset is asserted and released a quarter period away from a clock edge, and the first
  // check comes before the next rising edge, so that only the asynchronous reset can have
  // cleared the outputs.
  task automatic pulse_reset(input string phase);
    @(posedge st_clk);
    #(Period / 4) st_rst_n = 1'b0;
    #1000 check({phase, ", reset asserted"});
    check_cycles({phase, ", in reset"}, 6);
    #(Period / 4) st_rst_n = 1'b1;
    check_cycles({phase, ", after release"}, 10);
  endtask

  initial begin
    // POWER-UP WITH EVERY INPUT UNKNOWN
    repeat (3) @(posedge st_clk);
    pulse_reset("power-up");

    // RUN WITH CMP_OUT UNKNOWN
    // The free st_start may have begun a run, so a second reset clears it first. The run is
    // checked for 30 cycles, which end inside WAKE, because an unknown comparator must give an
    // unknown st_pass at the end of WAKE.
    start_free = 1'b0;
    st_start = 1'b0;
    cmp_free = 1'b0;
    cmp_out = 1'bx;
    pulse_reset("before run");
    st_start = 1'b1;
    check_cycles("run, cmp_out x", 30);

    // RESET IN THE RUN
    // By now the OFF sample of the unknown cmp_out has made the fail flag unknown.
    start_free = 1'b1;
    cmp_free = 1'b1;
    pulse_reset("mid-run");

    $display("reset_checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
