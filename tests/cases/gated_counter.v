// Gated four-bit counter
module gated_counter (
    input  wire       clock,
    input  wire       enable,
    input  wire       scan,
    input  wire       clear,
    input  wire       sample,
    output reg  [3:0] count,
    output reg        full
);

    wire gated;

    // Gate the counter clock
    ICGx1_ASAP7_75t_R gate (
        .CLK  (clock),
        .ENA  (enable),
        .SE   (scan),
        .GCLK (gated)
    );

    // Count on the gated clock
    always @(posedge gated)
        if (clear)
            count <= 4'd0;
        else
            count <= count + 4'd1;

    // Hold the full flag while sample is low
    always @*
        if (sample)
            full = &count;

endmodule
