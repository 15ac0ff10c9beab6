// March C- self-test controller for the sram256 macro.
//
// A start pulse runs March C- {up(w0); up(r0,w1); up(r1,w0); down(r0,w1);
// down(r1,w0); up(r0)} over the 16 words once for each of five data
// backgrounds, issuing one access every clock cycle. A read is compared two
// rising edges after it leaves the controller, one edge for the macro to latch
// it and one to sample Q, so expected data and address travel down a
// two-stage pipeline beside it. The first miscompare sets fail and captures
// its address and lowest failing bit, and done rises once the last read has
// been compared.

module bist_march (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,

    output logic        ce,
    output logic        we,
    output logic [3:0]  a,
    output logic [15:0] d,
    input  logic [15:0] q,

    output logic        done,
    output logic        fail,
    output logic [3:0]  fail_address,
    output logic [3:0]  fail_bit
);

    localparam int BACKGROUNDS = 5;
    localparam int ELEMENTS = 6;

    // march state
    logic        running;
    logic [2:0]  background;
    logic [2:0]  element;
    logic        second;
    logic [3:0]  address;

    // read compare pipeline
    logic        issued_read;
    logic [15:0] issued_expected;
    logic [3:0]  issued_address;
    logic        latched_read;
    logic [15:0] latched_expected;
    logic [3:0]  latched_address;

    // data background
    logic [15:0] pattern;

    always_comb begin
        case (background)
            3'd0:    pattern = 16'h0000;
            3'd1:    pattern = 16'h5555;
            3'd2:    pattern = 16'h3333;
            3'd3:    pattern = 16'h0F0F;
            default: pattern = 16'h00FF;
        endcase
    end

    // current operation
    logic operation_read;
    logic operation_inverse;
    logic element_down;
    logic element_last_operation;

    always_comb begin
        element_down = (element == 3'd3) || (element == 3'd4);
        element_last_operation = (element == 3'd0) || (element == 3'd5) || second;

        // (read, inverse data) for each element and its operation
        case (element)
            3'd0:    {operation_read, operation_inverse} = 2'b00;
            3'd1:    {operation_read, operation_inverse} = second ? 2'b01 : 2'b10;
            3'd2:    {operation_read, operation_inverse} = second ? 2'b00 : 2'b11;
            3'd3:    {operation_read, operation_inverse} = second ? 2'b01 : 2'b10;
            3'd4:    {operation_read, operation_inverse} = second ? 2'b00 : 2'b11;
            default: {operation_read, operation_inverse} = 2'b10;
        endcase
    end

    // sequencing
    logic address_last;
    logic element_end;
    logic background_end;
    logic march_end;

    assign address_last = element_down ? (address == 4'd0) : (address == 4'd15);
    assign element_end = element_last_operation && address_last;
    assign background_end = element_end && (element == 3'(ELEMENTS - 1));
    assign march_end = background_end && (background == 3'(BACKGROUNDS - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            running    <= 1'b0;
            background <= 3'd0;
            element    <= 3'd0;
            second     <= 1'b0;
            address    <= 4'd0;
        end else if (!running) begin
            if (start) begin
                running    <= 1'b1;
                background <= 3'd0;
                element    <= 3'd0;
                second     <= 1'b0;
                address    <= 4'd0;
            end
        end else if (march_end) begin
            running <= 1'b0;
        end else if (!element_last_operation) begin
            second <= 1'b1;
        end else begin
            second <= 1'b0;

            if (background_end) begin
                background <= background + 3'd1;
                element    <= 3'd0;
                address    <= 4'd0;
            end else if (element_end) begin
                element <= element + 3'd1;

                // elements 3 and 4 run down from word 15
                address <= (element == 3'd2 || element == 3'd3) ? 4'd15 : 4'd0;
            end else begin
                address <= element_down ? address - 4'd1 : address + 4'd1;
            end
        end
    end

    // macro inputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ce <= 1'b0;
            we <= 1'b0;
            a  <= 4'd0;
            d  <= 16'h0000;
        end else if (running) begin
            ce <= 1'b1;
            we <= !operation_read;
            a  <= address;
            d  <= operation_inverse ? ~pattern : pattern;
        end else begin
            ce <= 1'b0;
            we <= 1'b0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            issued_read      <= 1'b0;
            issued_expected  <= 16'h0000;
            issued_address   <= 4'd0;
            latched_read     <= 1'b0;
            latched_expected <= 16'h0000;
            latched_address  <= 4'd0;
        end else begin
            issued_read      <= running && operation_read;
            issued_expected  <= operation_inverse ? ~pattern : pattern;
            issued_address   <= address;
            latched_read     <= issued_read;
            latched_expected <= issued_expected;
            latched_address  <= issued_address;
        end
    end

    // compare and first-fail capture
    logic [15:0] mismatch;
    logic [3:0]  mismatch_bit;

    assign mismatch = q ^ latched_expected;

    always_comb begin
        mismatch_bit = 4'd0;
        for (int i = 15; i >= 0; i--) begin
            if (mismatch[i]) mismatch_bit = 4'(i);
        end
    end

    // done rises with the compare of the last read, two edges after the march ends
    logic march_finished;
    logic march_draining;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            march_draining <= 1'b0;
            march_finished <= 1'b0;
        end else begin
            march_draining <= running && march_end;
            march_finished <= march_draining;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done         <= 1'b0;
            fail         <= 1'b0;
            fail_address <= 4'd0;
            fail_bit     <= 4'd0;
        end else if (!running && start) begin
            done         <= 1'b0;
            fail         <= 1'b0;
            fail_address <= 4'd0;
            fail_bit     <= 4'd0;
        end else begin
            if (march_finished) done <= 1'b1;

            if (latched_read && (mismatch != 16'h0000) && !fail) begin
                fail         <= 1'b1;
                fail_address <= latched_address;
                fail_bit     <= mismatch_bit;
            end
        end
    end

endmodule
