// ----------------------------------------------------------------------------
// olats_decim.sv    Sinc² decimator with holdoff after each wake
// ----------------------------------------------------------------------------

module olats_decim (
    input  logic        clk,
    input  logic        pd_n,
    input  logic        bs,
    input  logic [5:0]  holdoff,
    output logic [18:0] result,
    output logic        valid
);

    localparam int HOLDOFF_MIN = 14;
    localparam int WINDOW      = 1024;

    // ------------------------------------------------------------------------
    // Reset from pd_n
    // ------------------------------------------------------------------------
    // Asserted at once when pd_n falls, released on the second clk edge
    // after it rises.

    logic wake_meta;
    logic awake;

    always_ff @(posedge clk or negedge pd_n) begin
        if (!pd_n) begin
            wake_meta <= 1'b0;
            awake     <= 1'b0;
        end else begin
            wake_meta <= 1'b1;
            awake     <= wake_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Holdoff
    // ------------------------------------------------------------------------

    logic [5:0] holdoff_cycles;
    logic [5:0] holdoff_count;
    logic       converting;

    assign holdoff_cycles = (holdoff < 6'(HOLDOFF_MIN)) ? 6'(HOLDOFF_MIN) : holdoff;

    // The compare is >= rather than == so that a holdoff setting lowered
    // during the count still ends it.
    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            holdoff_count <= '0;
            converting    <= 1'b0;
        end else if (!converting) begin
            holdoff_count <= holdoff_count + 1'b1;
            converting    <= {1'b0, holdoff_count} + 7'd1 >= {1'b0, holdoff_cycles};
        end
    end

    // ------------------------------------------------------------------------
    // Sinc² window
    // ------------------------------------------------------------------------
    // Two cascaded boxcars of 512 weigh bit n of the window by min(n, 1024 - n),
    // which is index or its negative modulo 1024. Bit 0 carries no weight.

    logic [9:0]  index;
    logic [9:0]  weight;
    logic [18:0] sum;
    logic [18:0] total;

    assign weight = index[9] ? -index : index;
    assign total  = sum + (bs ? 19'(weight) : 19'd0);

    always_ff @(posedge clk or negedge awake) begin
        if (!awake) begin
            index  <= '0;
            sum    <= '0;
            result <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (converting) begin
                index <= index + 1'b1;
                if (index == 10'(WINDOW - 1)) begin
                    sum    <= '0;
                    result <= total;
                    valid  <= 1'b1;
                end else begin
                    sum <= total;
                end
            end
        end
    end

endmodule
