`timescale 1ns / 1ps

module tb_reset;

  localparam real PERIOD = 62.5;
  localparam int RESET_CYCLES = 4;
  // A wake frame registers cmp first at the 17th falling edge after release, so an
  // undriven cmp reaches the outputs only after the window checked here
  localparam int CHECK_CYCLES = 16;

  logic       clk = 1'b1;
  logic       rst_n;
  logic       en;
  logic       cmp;
  logic       trk, rst, holdb, aon, done, busy;
  logic [8:0] pdrv, ndrv;
  logic [9:0] code;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int    passed = 0;
  int    failed = 0;
  int    unknown_seen;
  string unknown_names;

  // OUTPUT CHECK
  function automatic bit has_name(input string names, input string name);
    for (int i = 0; i + name.len() <= names.len(); i++)
      if (names.substr(i, i + name.len() - 1) == name)
        return 1;
    return 0;
  endfunction

  task automatic expect_known(input string name, input bit unknown, input string value, input string when);
    if (unknown) begin
      unknown_seen++;
      if (unknown_seen <= 4)
        $display("FAIL at %0.1f ns, en %b cmp %b, %s: %s is %s", $realtime, en, cmp, when, name, value);
      if (unknown_names.len() == 0)
        unknown_names = name;
      else if (!has_name(unknown_names, name))
        unknown_names = {unknown_names, " ", name};
    end
  endtask

  task automatic check_outputs(input string when);
    expect_known("trk", $isunknown(trk), $sformatf("%b", trk), when);
    expect_known("rst", $isunknown(rst), $sformatf("%b", rst), when);
    expect_known("holdb", $isunknown(holdb), $sformatf("%b", holdb), when);
    expect_known("aon", $isunknown(aon), $sformatf("%b", aon), when);
    expect_known("pdrv", $isunknown(pdrv), $sformatf("%b", pdrv), when);
    expect_known("ndrv", $isunknown(ndrv), $sformatf("%b", ndrv), when);
    expect_known("code", $isunknown(code), $sformatf("%b", code), when);
    expect_known("done", $isunknown(done), $sformatf("%b", done), when);
    expect_known("busy", $isunknown(busy), $sformatf("%b", busy), when);
  endtask

  // ONE CASE: RESET, RELEASE, CHECK EVERY HALF CYCLE
  task automatic reset_case(input logic en_value, input logic cmp_value);
    unknown_seen = 0;
    unknown_names = "";
    en = en_value;
    cmp = cmp_value;
    rst_n = 1'b0;
    #2 check_outputs("at reset");
    repeat (RESET_CYCLES) @(negedge clk);
    #10 check_outputs("in reset");
    rst_n = 1'b1;
    for (int cycle = 1; cycle <= CHECK_CYCLES; cycle++) begin
      @(posedge clk) #1 check_outputs($sformatf("rise %0d after release", cycle));
      @(negedge clk) #1 check_outputs($sformatf("fall %0d after release", cycle));
    end
    if (unknown_seen == 0) begin
      passed++;
      $display("CASE en_%b_cmp_%b pass", en_value, cmp_value);
    end else begin
      failed++;
      $display("FAIL en %b cmp %b: %0d unknown outputs among %s", en_value, cmp_value, unknown_seen, unknown_names);
      $display("CASE en_%b_cmp_%b fail", en_value, cmp_value);
    end
  endtask

  logic levels [3] = '{1'b0, 1'b1, 1'bz};

  initial begin
    // rst_n goes from X to 0 as at power-up, so the asynchronous reset sees an edge
    #1;
    foreach (levels[i])
      foreach (levels[j])
        reset_case(levels[i], levels[j]);

    $display("reset: %0d passed, %0d failed", passed, failed);
    $finish(0);
  end

  initial begin
    #1ms;
    $display("FAIL timeout");
    $fatal(1, "timeout");
  end

endmodule
