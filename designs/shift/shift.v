// Four-stage shift register

module shift (
    input  wire clk,
    input  wire rst_n,
    input  wire din,
    output wire dout
);

    reg [3:0] stages;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            stages <= 4'b0000;
        else
            stages <= {stages[2:0], din};
    end

    assign dout = stages[3];

endmodule
