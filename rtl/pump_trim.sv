// Pump offset trim
module pump_trim #(
  parameter int TRIM_WAIT  = 24,
  parameter int TRIM_VOTES = 16
) (
  input  logic       clk,
  input  logic       por_n,
  input  logic       start,
  input  logic       abort,
  input  logic       trim_fixed,
  input  logic [4:0] trim_value,
  input  logic       early,
  output logic [4:0] trim,
  output logic       done,
  output logic       rail
);

  localparam int TIMER_BITS = 6;
  localparam int VOTE_BITS = $clog2(TRIM_VOTES + 1);

  typedef enum logic [1:0] {IDLE, WAIT, VOTE, FINISH} phase_t;

  phase_t phase;
  logic [TIMER_BITS-1:0] timer;
  logic [VOTE_BITS-1:0] votes;
  logic [2:0] step;
  logic       bottom_check;
  logic [4:0] result;

  // The search runs on the offset-binary code, so trim is its top bit inverted
  logic [4:0] level;
  assign trim = level ^ 5'b10000;

  // Majority of the decisions, the last one included
  // The arbiter's early is high when feedback leads, so a late vote is early low.
  logic late;
  logic last_late;
  logic [4:0] kept;
  assign late = !early;
  assign last_late = (votes + late) > TRIM_VOTES / 2;
  assign kept = last_late ? level : result;

  always_ff @(posedge clk or negedge por_n)
    if (!por_n) begin
      phase <= IDLE;
      timer <= '0;
      votes <= '0;
      step <= '0;
      bottom_check <= 1'b0;
      result <= '0;
      level <= 5'b10000;
      done <= 1'b0;
      rail <= 1'b0;
    end else if (abort) begin
      done <= 1'b0;
      phase <= IDLE;
    end else begin
      done <= 1'b0;
      case (phase)

        // Start from the top bit, or take the fixed code
        IDLE:
          if (start) begin
            rail <= 1'b0;
            bottom_check <= 1'b0;
            if (trim_fixed) begin
              level <= trim_value ^ 5'b10000;
              phase <= FINISH;
            end else begin
              step <= 3'd4;
              result <= '0;
              level <= 5'b10000;
              timer <= TRIM_WAIT[TIMER_BITS-1:0] - 1'b1;
              phase <= WAIT;
            end
          end

        // Wait for the loop to settle on the new code
        WAIT:
          if (timer == 0) begin
            votes <= '0;
            timer <= TRIM_VOTES[TIMER_BITS-1:0] - 1'b1;
            phase <= VOTE;
          end else
            timer <= timer - 1'b1;

        // Count late decisions, then keep the bit while feedback is late
        VOTE: begin
          votes <= votes + late;
          if (timer != 0)
            timer <= timer - 1'b1;
          else begin
            if (bottom_check) begin
              // A late vote at level 0 puts the crossing between levels 0 and 1
              level <= last_late ? 5'd1 : 5'd0;
              rail <= !last_late;
              phase <= FINISH;
            end else if (step != 0) begin
              result <= kept;
              step <= step - 1'b1;
              level <= kept | (5'd1 << (step - 1'b1));
              timer <= TRIM_WAIT[TIMER_BITS-1:0] - 1'b1;
              phase <= WAIT;
            end else if (kept == 5'd0) begin
              bottom_check <= 1'b1;
              level <= 5'd0;
              timer <= TRIM_WAIT[TIMER_BITS-1:0] - 1'b1;
              phase <= WAIT;
            end else begin
              level <= kept;
              rail <= (kept == 5'd31);
              phase <= FINISH;
            end
          end
        end

        FINISH: begin
          done <= 1'b1;
          phase <= IDLE;
        end
      endcase
    end

endmodule
