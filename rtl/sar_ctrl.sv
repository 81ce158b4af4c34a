// Synchronous 16-cycle switchback SAR conversion controller.
module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cmp,
  output logic       trk,
  output logic       rst,
  output logic       holdb,
  output logic       aon,
  output logic [8:0] pdrv,
  output logic [8:0] ndrv,
  output logic [9:0] code,
  output logic       done,
  output logic       busy
);

  localparam logic [8:0] PRECHARGE = 9'b0_1111_1111;  // MSB bottom at Vrefp, the rest at 0
  // Extra tracking cycles of the first frame after en. The host's bias may
  // step on as late as 0.8 us after en, and the latch's release delay, which
  // runs on a mirror of it, takes some 270 ns from such a step to a settled
  // frame's length. With 11 the MSB's release comes 330 ns after the step at
  // en's best phase, and the first done 29 to 30 cycles after en.
  localparam logic [3:0] WAKE_CYCLES = 4'd11;

  logic       en_meta;
  logic       en_s;
  logic       en_on;
  logic [3:0] step;      // number of the last falling edge of the frame
  logic [3:0] wake;      // extra tracking cycles left in the first frame
  logic       aborted;
  logic [9:0] result;
  logic       waking;
  logic [3:0] step_next;

  // A fall of en is acted on from the first flop as well, one cycle earlier
  // than from en_s. The host's bias sleeps with en, so a fall just after edge
  // 13 spoils decision 10 and must already cancel done at edge 15. en_meta
  // still has a full cycle to settle before any flop uses it.
  assign en_on = en_s & en_meta;

  assign aon = en | busy;

  assign waking = (step == 4'd1) && (wake != 4'd0);
  assign step_next = waking ? step : step + 4'd1;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_s    <= 1'b0;
      busy    <= 1'b0;
      step    <= 4'd15;
      wake    <= 4'd0;
      aborted <= 1'b0;
      result  <= 10'd0;
      code    <= 10'd0;
      done    <= 1'b0;
      trk     <= 1'b0;
      rst     <= 1'b1;
      holdb   <= 1'b1;
      pdrv    <= PRECHARGE;
      ndrv    <= PRECHARGE;
    end else begin
      en_meta <= en;
      en_s    <= en_meta;
      done    <= 1'b0;

      if (!busy) begin
        // START: this edge counts as edge 15, outputs already hold its pattern
        if (en_on) begin
          busy    <= 1'b1;
          wake    <= WAKE_CYCLES;
          aborted <= 1'b0;
        end
      end else begin
        step <= step_next;
        if (waking)
          wake <= wake - 4'd1;
        if (!en_on)
          aborted <= 1'b1;

        case (step_next)
          // TRACK AND SAMPLE
          4'd0: trk   <= 1'b1;
          4'd2: rst   <= 1'b0;
          4'd3: trk   <= 1'b0;
          4'd4: holdb <= 1'b0;

          // FRAME END
          4'd15: begin
            rst     <= 1'b1;
            holdb   <= 1'b1;
            pdrv    <= PRECHARGE;
            ndrv    <= PRECHARGE;
            aborted <= 1'b0;
            if (!aborted && en_on) begin
              code <= result;
              done <= 1'b1;
            end
            if (!en_on)
              busy <= 1'b0;
          end

          // DECISIONS 1 TO 10
          4'd5, 4'd6, 4'd7, 4'd8, 4'd9, 4'd10, 4'd11, 4'd12, 4'd13, 4'd14: begin
            // x is inverted against the input, so each code bit is ~cmp
            result[4'd14 - step_next] <= ~cmp;
            if (step_next == 4'd5) begin
              if (cmp) pdrv[8] <= 1'b1;
              else     ndrv[8] <= 1'b1;
            end else if (step_next != 4'd14) begin
              if (cmp) ndrv[4'd13 - step_next] <= 1'b0;
              else     pdrv[4'd13 - step_next] <= 1'b0;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
