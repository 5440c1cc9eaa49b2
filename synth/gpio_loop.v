module gpio_loop (
    input  clock,
    inout  data,
    output flag
);
    reg [3:0] count;
    reg drive;
    reg enable;
    reg captured;
    reg flag_register;

    always @(posedge clock) begin
        count <= count + 4'd1;
        drive <= count[0];
        enable <= count[3];
        captured <= data;
        flag_register <= captured ^ count[2];
    end

    assign data = enable ? drive : 1'bz;
    assign flag = flag_register;
endmodule
