// Ring divider of the behavioural loop, packed into one input and one output vector for d_cosim
module tether_divider_cosim (
    input  logic [6:0] in,
    output logic [0:0] out
);
    logic       ck, rstb;
    logic [4:0] n, count;

    assign ck   = in[6];
    assign rstb = in[5];
    assign n    = in[4:0];

    // rstb is sampled by the ring clock, as the TSPC divider releases it
    always_ff @(posedge ck) begin
        if (!rstb || count >= n - 5'd1)
            count <= 5'd0;
        else
            count <= count + 5'd1;
    end

    assign out[0] = rstb && count >= (n >> 1);
endmodule
