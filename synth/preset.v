// Four-bit linear feedback shift register, seeded to all ones by an active-low set.
module preset (
    input  wire       clk,
    input  wire       set_n,
    input  wire       enable,
    output reg  [3:0] state
);

    always @(posedge clk or negedge set_n) begin
        if (!set_n)
            state <= 4'b1111;
        else if (enable)
            state <= {state[2:0], state[3] ^ state[2]};
    end

endmodule
