// Serial trim register for the LNA's three banks.
module trim_register (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       din,
    input  wire       le,
    output reg  [3:0] t1,
    output reg  [3:0] t2,
    output reg  [3:0] t3
);

    reg [11:0] chain;  // t3[3] at bit 11, t1[0] at bit 0

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chain <= 12'b1000_1000_1000;
            t1 <= 4'b1000;
            t2 <= 4'b1000;
            t3 <= 4'b1000;
        end else begin
            chain <= {chain[10:0], din};
            if (le) begin
                t1 <= chain[3:0];
                t2 <= chain[7:4];
                t3 <= chain[11:8];
            end
        end
    end

endmodule
