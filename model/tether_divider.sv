// Ring divider of the behavioural loop: divide by n from ph2, reset by rstb on the ring clock
module tether_divider (
    input  logic       ck,
    input  logic       rstb,
    input  logic [4:0] n,
    output logic       div
);
    logic [4:0] count;

    always_ff @(posedge ck) begin
        if (!rstb || count >= n - 5'd1)
            count <= 5'd0;
        else
            count <= count + 5'd1;
    end

    assign div = rstb && count >= (n >> 1);
endmodule
