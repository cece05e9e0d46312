// Start-up search for the shortest write pulse code that writes and reads back the critical word.
module fossa_search #(
  parameter int unsigned MARGIN  = 3,
  parameter logic [3:0]  PATTERN = 4'b0101
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] q,
  output logic [5:0] a,
  output logic [3:0] d,
  output logic       we,
  output logic       re,
  output logic [4:0] pw,
  output logic       done,
  output logic       fail,
  output logic [4:0] code
);

  localparam logic [5:0] CRITICAL_ADDRESS = 6'b111111;  // row 15, column group 3
  localparam int unsigned PROBES = 6;                   // code 31, then five bisection steps

  typedef enum logic [2:0] {
    START,
    WRITE_TRUE,
    READ_TRUE,
    WRITE_INVERSE,
    READ_INVERSE,
    SETTLE
  } phase_t;

  phase_t     phase;
  logic [2:0] probe;
  logic [4:0] low, high;
  logic [4:0] trial;        // code of the probe in flight
  logic       true_ok, inverse_ok;
  logic       judged;       // inverse_ok holds a probe that low and high do not count yet

  // BISECTION
  // Both reads are registered at the falling edge that ends them, so q meets
  // one flip-flop's setup only. The next probe's code is formed from those
  // registers in the low phase of its first write, before the macro latches
  // close on CLK rising.
  logic       probe_pass;
  logic [4:0] next_low, next_high, next_trial;
  logic [5:0] margin_sum;
  logic [4:0] final_code;

  assign probe_pass = true_ok && inverse_ok;

  always_comb begin
    next_low  = low;
    next_high = high;
    if (probe_pass)
      next_high = trial;
    else
      next_low = trial + 5'd1;
  end

  assign next_trial = 5'((6'(next_low) + 6'(next_high)) >> 1);
  assign margin_sum = 6'(next_high) + 6'(MARGIN);
  assign final_code = margin_sum[5] ? 5'd31 : margin_sum[4:0];

  assign pw = judged ? next_trial : trial;

  // READ COMPARE
  // Each read is compared at the falling edge after the high phase in which it ran.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      true_ok    <= 1'b0;
      inverse_ok <= 1'b0;
    end else begin
      if (phase == READ_TRUE)
        true_ok <= (q == PATTERN);
      if (phase == READ_INVERSE)
        inverse_ok <= (q == ~PATTERN);
    end

  // PROBE SEQUENCE
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      phase  <= START;
      probe  <= '0;
      low    <= '0;
      high   <= 5'd31;
      trial  <= '0;
      judged <= 1'b0;
      a      <= '0;
      d      <= '0;
      we     <= 1'b0;
      re     <= 1'b0;
      done   <= 1'b0;
      fail   <= 1'b0;
      code   <= '0;
    end else if (!done) begin
      case (phase)
        START: begin
          phase <= WRITE_TRUE;
          a     <= CRITICAL_ADDRESS;
          d     <= PATTERN;
          we    <= 1'b1;
          trial <= 5'd31;
        end

        WRITE_TRUE: begin
          phase <= READ_TRUE;
          we    <= 1'b0;
          re    <= 1'b1;
          if (judged) begin
            // The last probe is counted now, while this write ran at its outcome.
            low    <= next_low;
            high   <= next_high;
            trial  <= next_trial;
            judged <= 1'b0;
            // An unknown read counts as a miss, so the branch on a pass comes first.
            if (probe_pass || probe != 3'd1) begin
              // the search goes on with this write
            end else begin
              fail  <= 1'b1;
              done  <= 1'b1;
              code  <= 5'd31;
              trial <= 5'd31;
              re    <= 1'b0;
            end
          end
        end

        READ_TRUE: begin
          phase <= WRITE_INVERSE;
          d     <= ~PATTERN;
          we    <= 1'b1;
          re    <= 1'b0;
        end

        WRITE_INVERSE: begin
          phase <= READ_INVERSE;
          we    <= 1'b0;
          re    <= 1'b1;
        end

        READ_INVERSE: begin
          re     <= 1'b0;
          probe  <= probe + 3'd1;
          judged <= 1'b1;
          if (probe == 3'(PROBES - 1)) begin
            phase <= SETTLE;
          end else begin
            phase <= WRITE_TRUE;
            d     <= PATTERN;
            we    <= 1'b1;
          end
        end

        default: begin
          // SETTLE: the last probe is counted with no command in flight.
          judged <= 1'b0;
          done   <= 1'b1;
          code   <= final_code;
          trial  <= final_code;
        end
      endcase
    end

endmodule
