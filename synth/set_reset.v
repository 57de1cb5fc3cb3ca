// Two-bit status register whose bits are forced by an active-low set and an active-low reset.
module set_reset (
    input  wire       clk,
    input  wire       set_n,
    input  wire       reset_n,
    input  wire [1:0] status_in,
    output reg  [1:0] status
);

    // The reset wins where both are asserted.
    always @(posedge clk or negedge reset_n or negedge set_n) begin
        if (!reset_n)
            status <= 2'b00;
        else if (!set_n)
            status <= 2'b11;
        else
            status <= status_in;
    end

endmodule
