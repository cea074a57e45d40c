// tb_stub: tb_seq's behavioural training module (not product logic).
//
// Once started it is busy for DUR cycles and ends with a done pulse, with fail if `fail_now`
// is high at the end; started while `hang` is high it never ends. abort ends it at once
// without done.
module tb_stub #(
  parameter int DUR = 300
) (
  input  logic clk,
  input  logic rst_n,
  input  logic start,
  input  logic abort,
  input  logic hang,
  input  logic fail_now,
  output logic busy,
  output logic done,
  output logic fail
);
  int cnt;
  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
      cnt  <= 0;
    end else begin
      done <= 1'b0;
      if (abort) begin
        busy <= 1'b0;
      end else if (start) begin
        busy <= 1'b1;
        fail <= 1'b0;
        cnt  <= hang ? -1 : DUR;
      end else if (busy && cnt > 0) begin
        cnt <= cnt - 1;
        if (cnt == 1) begin
          busy <= 1'b0;
          done <= 1'b1;
          fail <= fail_now;
        end
      end
    end
  end
endmodule
