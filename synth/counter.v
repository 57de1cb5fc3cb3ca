// Four-bit counter with enable and a registered wrap flag, all cleared by an active-low reset.
module counter (
    input  wire       clk,
    input  wire       reset_n,
    input  wire       enable,
    output reg  [3:0] count,
    output reg        wrap
);

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count <= 4'd0;
            wrap  <= 1'b0;
        end else if (enable) begin
            count <= count + 4'd1;
            wrap  <= (count == 4'd15);
        end
    end

endmodule
