// Four-bit capture latch that holds the masked data bus while gate is low, cleared by an active-low reset.
module latch (
    input  wire       gate,
    input  wire       reset_n,
    input  wire [3:0] data,
    input  wire [3:0] mask,
    output reg  [3:0] held
);

    always @* begin
        if (!reset_n)
            held = 4'd0;
        else if (gate)
            held = data & mask;
    end

endmodule
