`timescale 1ns / 1ps

module tb_sar_ctrl;

  localparam real PERIOD = 62.5;
  localparam logic [8:0] PRECHARGE = 9'b0_1111_1111;
  localparam int MAX_EDGES = 1 << 20;

  logic       clk = 1'b1;
  logic       rst_n;
  logic       en = 1'b0;
  logic       cmp = 1'b0;
  logic       trk, rst, holdb, aon, done, busy;
  logic [8:0] pdrv, ndrv;
  logic [9:0] code;

  sar_ctrl dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  int failures = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 30)
      $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  // IDEAL SWITCHBACK CONVERTER
  // Input and comparator in units of one DAC unit step at x (LSB): the sampled
  // differential at x is -v, and each bottom plate at Vrefp adds its weight.
  real v_in = 0.0;
  real v_sampled = 0.0;
  int  sample_count = 0;
  real next_inputs[$];

  function automatic real x_diff(input real v, input logic [8:0] p, input logic [8:0] n);
    real d = -v;
    for (int i = 0; i < 9; i++)
      d += (2.0 ** i) * ((p[i] ? 0.0 : 1.0) - (n[i] ? 0.0 : 1.0));
    return d;
  endfunction

  function automatic logic [9:0] ideal_code(input real v);
    real x = v + 512.0;
    if (x < 0.0) return 10'd0;
    if (x >= 1023.0) return 10'd1023;
    return 10'($rtoi(x));
  endfunction

  // The latch evaluates in the high half; while x is not held its output is
  // meaningless, so it is randomised to catch a decision taken too early.
  always @(posedge clk)
    cmp <= holdb ? 1'($urandom) : (x_diff(v_sampled, pdrv, ndrv) > 0.0);

  // rst falling is the sampling instant
  always @(negedge rst) begin
    v_sampled = v_in;
    sample_count++;
    if (next_inputs.size() > 0)
      v_in = next_inputs.pop_front();
    else
      v_in = ($urandom_range(0, 1200000) / 1000.0) - 600.0;
  end

  // RESET: NO OUTPUT UNKNOWN
  function automatic bit outputs_known();
    return (^{trk, rst, holdb, aon, pdrv, ndrv, code, done, busy}) !== 1'bx;
  endfunction

  task automatic check_idle_pattern(input string where);
    if (trk !== 1'b0 || rst !== 1'b1 || holdb !== 1'b1 || pdrv !== PRECHARGE || ndrv !== PRECHARGE)
      fail($sformatf("%s: trk %b rst %b holdb %b pdrv %b ndrv %b, want the precharge pattern",
                     where, trk, rst, holdb, pdrv, ndrv));
  endtask

  // PROTOCOL CHECKER
  // Works from the en it samples at each falling edge: en_on at edge e is en
  // seen at e-1 and e-2; a frame from start edge S to end edge E announces a
  // code only if en was seen high at every edge S-1 .. E-1.
  bit         en_at [MAX_EDGES];
  int         edge_index = 0;
  bit         in_frame = 0;
  int         frame_start = 0;
  int         n = 0;             // edges since the frame's start edge
  int         extra = 0;         // extra tracking edges of this frame
  logic       cmp_at_edge;
  logic [8:0] pdrv_prev = PRECHARGE, ndrv_prev = PRECHARGE;
  logic [9:0] code_prev = 10'd0;
  int         frames = 0, frames_done = 0, frames_aborted = 0, wake_frames = 0;
  int         codes_checked = 0;
  bit         code_seen [1024];
  logic [9:0] last_announced = 10'd0;

  function automatic bit en_high_between(input int first, input int last);
    for (int i = first; i <= last; i++)
      if (i < 0 || !en_at[i]) return 0;
    return 1;
  endfunction

  always @(negedge clk) begin
    int e;
    e = edge_index;
    en_at[e] = rst_n && en;
    cmp_at_edge = cmp;
    edge_index++;
    #1;

    if (!outputs_known())
      fail($sformatf("an output is X or Z: %b %b %b %b %b %b %b %b %b", trk, rst, holdb, aon, pdrv, ndrv, code, done, busy));
    if (aon !== (en | busy))
      fail("aon is not en | busy");

    if (!rst_n) begin
      in_frame = 0;
      check_idle_pattern("reset");
      if (busy !== 1'b0 || done !== 1'b0 || code !== 10'd0)
        fail("reset state");
    end else if (!in_frame) begin
      if (busy !== (e >= 2 && en_at[e - 1] && en_at[e - 2]))
        fail($sformatf("busy %b at an idle edge, en seen %b %b", busy, en_at[e - 2], en_at[e - 1]));
      if (done !== 1'b0)
        fail("done while idle");
      check_idle_pattern("idle or start edge");
      if (busy === 1'b1) begin
        in_frame = 1;
        frame_start = e;
        extra = 11;
        n = 0;
        wake_frames++;
      end
    end else begin
      n++;
      if (trk !== (n >= 1 && n < 4 + extra))
        fail($sformatf("trk %b at edge %0d of the frame (extra %0d)", trk, n, extra));
      if (rst !== !(n >= 3 + extra && n < 16 + extra))
        fail($sformatf("rst %b at edge %0d of the frame (extra %0d)", rst, n, extra));
      if (holdb !== !(n >= 5 + extra && n < 16 + extra))
        fail($sformatf("holdb %b at edge %0d of the frame (extra %0d)", holdb, n, extra));

      if (n == 16 + extra) begin
        bit want_done, want_busy;
        frames++;
        want_done = en_high_between(frame_start - 1, e - 1);
        want_busy = en_at[e - 1] && en_at[e - 2];
        if (done !== want_done)
          fail($sformatf("done %b at the frame end, want %b", done, want_done));
        if (busy !== want_busy)
          fail($sformatf("busy %b after the frame end, want %b", busy, want_busy));
        check_idle_pattern("frame end");
        if (done === 1'b1) begin
          frames_done++;
          codes_checked++;
          code_seen[code] = 1;
          last_announced = code;
          if (code !== ideal_code(v_sampled))
            fail($sformatf("code %0d for input %0.3f LSB, want %0d", code, v_sampled, ideal_code(v_sampled)));
        end else begin
          frames_aborted++;
        end
        if (busy === 1'b1) begin
          frame_start = e;
          extra = 0;
          n = 0;
        end else begin
          in_frame = 0;
        end
      end else begin
        int k;
        if (done !== 1'b0)
          fail($sformatf("done at edge %0d of the frame", n));
        if (busy !== 1'b1)
          fail($sformatf("busy fell at edge %0d of the frame", n));

        // SWITCHBACK: decision k at edge 5+extra+k of the count
        k = n - 5 - extra;
        if (k < 1) begin
          if (pdrv !== PRECHARGE || ndrv !== PRECHARGE)
            fail("drivers moved before decision 1");
        end else if (k == 1) begin
          if (pdrv_prev[8] !== 1'b0 || ndrv_prev[8] !== 1'b0)
            fail("an MSB was not at Vrefp before decision 1");
          if (cmp_at_edge ? (pdrv !== (pdrv_prev | 9'h100) || ndrv !== ndrv_prev)
                          : (ndrv !== (ndrv_prev | 9'h100) || pdrv !== pdrv_prev))
            fail($sformatf("decision 1 with cmp %b: pdrv %b ndrv %b", cmp_at_edge, pdrv, ndrv));
        end else if (k <= 9) begin
          logic [8:0] bit_mask;
          bit_mask = 9'(1) << (9 - k);
          if (cmp_at_edge ? (ndrv !== (ndrv_prev & ~bit_mask) || pdrv !== pdrv_prev || !(ndrv_prev & bit_mask))
                          : (pdrv !== (pdrv_prev & ~bit_mask) || ndrv !== ndrv_prev || !(pdrv_prev & bit_mask)))
            fail($sformatf("decision %0d with cmp %b: pdrv %b ndrv %b", k, cmp_at_edge, pdrv, ndrv));
        end else if (pdrv !== pdrv_prev || ndrv !== ndrv_prev) begin
          fail("decision 10 switched a capacitor");
        end
      end
    end

    if (code !== code_prev && done !== 1'b1 && rst_n)
      fail("code changed without done");
    pdrv_prev = pdrv;
    ndrv_prev = ndrv;
    code_prev = code;
  end

  // STIMULUS HELPERS
  task automatic after_edges(input int count, input real offset);
    repeat (count) @(negedge clk);
    #(offset);
  endtask

  // edge k of the frame that follows a done
  task automatic to_edge_after_done(input int k, input real offset);
    @(posedge done);
    after_edges(k + 1, offset);
  endtask

  task automatic wait_idle();
    while (busy !== 1'b0) @(negedge clk);
    after_edges(1, 5.0);
  endtask

  int   done_count = 0;
  real  done_time = 0.0;
  always @(posedge done) begin
    done_count++;
    done_time = $realtime;
  end

  int busy_falls = 0;
  always @(negedge busy) busy_falls++;

  initial begin
    real t_en;
    int  dones_before, falls_before;
    logic [9:0] announced;

    // RESET TEST
    // rst_n goes from X to 0 as at power-up, so the asynchronous reset sees an edge
    #1 rst_n = 1'b0;
    #4;
    if (!outputs_known()) fail("output X or Z in reset before any clock edge");
    check_idle_pattern("reset before any clock edge");
    after_edges(4, 10.0);
    rst_n = 1'b1;
    after_edges(3, 5.0);

    // WAKE: first done about 1.85 us after en
    v_in = 300.25;
    en = 1'b1;
    t_en = $realtime;
    @(posedge done);
    $display("wake: first done %0.1f ns after en (%0.1f cycles)", $realtime - t_en, ($realtime - t_en) / PERIOD);
    if ($realtime - t_en > 1887.5) fail("first done later than 30 cycles after en");
    if ($realtime - t_en < 1787.5) fail("first done earlier than a wake-counted frame allows");

    // SWEEP: every code, both ends and beyond full scale
    for (int c = 0; c < 1024; c++) next_inputs.push_back(c - 512 + 0.5);
    next_inputs.push_back(512.0);
    next_inputs.push_back(511.999);
    next_inputs.push_back(900.0);
    next_inputs.push_back(5000.0);
    next_inputs.push_back(-512.0);
    next_inputs.push_back(-511.999);
    next_inputs.push_back(-900.0);
    next_inputs.push_back(-5000.0);
    next_inputs.push_back(0.0);
    next_inputs.push_back(-0.001);
    for (int c = 0; c < 200; c++) next_inputs.push_back(($urandom_range(0, 1024000) / 1000.0) - 512.0);
    while (next_inputs.size() > 0) @(posedge done);
    repeat (2) @(posedge done);
    for (int c = 0; c < 1024; c++)
      if (!code_seen[c]) fail($sformatf("code %0d never produced by the sweep", c));

    // REVIEW CASE 1a: en low from just after edge 5 to just before edge 12
    falls_before = busy_falls;
    to_edge_after_done(5, 5.0);
    dones_before = done_count;
    en = 1'b0;
    after_edges(6, PERIOD - 5.0);
    en = 1'b1;
    after_edges(5, 5.0);                       // past this frame's edge 15
    if (done_count != dones_before) fail("case 1a: the cut frame raised done");
    @(posedge done);
    #1;
    if (done_count != dones_before + 1) fail("case 1a: no done from the next frame");
    if (busy_falls != falls_before) fail("case 1a: busy fell");

    // REVIEW CASE 1b: en falls just after edge 13
    to_edge_after_done(13, 5.0);
    dones_before = done_count;
    en = 1'b0;
    after_edges(4, 5.0);
    if (done_count != dones_before) fail("case 1b: the cut frame raised done");
    wait_idle();
    if (done_count != dones_before) fail("case 1b: done while going idle");

    // REVIEW CASE 2: host lowers en 100 ns after done
    en = 1'b1;
    @(posedge done);
    @(posedge done);
    #1 announced = code;
    dones_before = done_count;
    #100 en = 1'b0;
    wait_idle();
    if (done_count != dones_before) fail("case 2: the aborted frame raised done");
    if (code !== announced) fail($sformatf("case 2: code %0d after idle, announced %0d", code, announced));
    after_edges(40, 5.0);
    if (code !== announced) fail("case 2: code not held through sleep");

    // RESET DURING A FRAME
    en = 1'b1;
    after_edges(12, 3.0);
    rst_n = 1'b0;
    #2;
    if (!outputs_known()) fail("output X or Z in a reset during a frame");
    check_idle_pattern("reset during a frame");
    if (busy !== 1'b0 || done !== 1'b0 || code !== 10'd0) fail("reset during a frame left state");
    en = 1'b0;
    after_edges(3, 20.0);
    rst_n = 1'b1;

    // RANDOM ASYNCHRONOUS en
    for (int i = 0; i < 400; i++) begin
      en = ~en;
      #(($urandom_range(20, 4000)) + 0.1);
    end
    en = 1'b0;
    wait_idle();
    after_edges(4, 5.0);

    $display("frames = %0d, done = %0d, aborted = %0d, wake frames = %0d, codes checked = %0d",
             frames, frames_done, frames_aborted, wake_frames, codes_checked);
    if (frames_aborted < 50 || wake_frames < 50) fail("the random en part reached too few cases");
    $display("failures = %0d", failures);
    if (failures != 0) $fatal(1, "controller testbench failed");
    $finish;
  end

  initial begin
    #20ms;
    $display("FAIL: timeout");
    $display("failures = %0d", failures + 1);
    $fatal(1, "timeout");
  end

endmodule
