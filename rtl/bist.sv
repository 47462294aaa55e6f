// March C- BIST for the Bidrow macro

`timescale 1ns / 1ps

module bist (
    input  logic       CLK,
    input  logic       reset_n,
    input  logic       start,
    output logic       busy,
    output logic       done,
    output logic       fail,
    output logic [4:0] fail_address,

    output logic       WE,
    output logic [4:0] A,
    output logic [7:0] D,
    output logic       SLEEP,
    input  logic [7:0] Q
);

    localparam logic [4:0] LOW_ADDRESS = 5'd0;
    localparam logic [4:0] HIGH_ADDRESS = 5'd31;

    // start request
    logic       start_last;
    logic       launch;

    // sequencer state
    logic       running;
    logic [1:0] background;
    logic [2:0] element;
    logic       phase;
    logic [4:0] address;

    // launched operation
    logic       check;

    // read in flight
    logic       compare_pending;
    logic [4:0] compare_address;
    logic [7:0] compare_data;

    // address order of each element
    // Elements 1 and 6 may run either way. Elements 4 and 5 must run downward, or some idempotent
    // coupling faults go unseen in bit 7, which is 0 in every background: a victim set to 1 as an
    // aggressor above it rises (element 4), and one set to either value as an aggressor falls
    // (element 5).
    function automatic logic descending(input logic [2:0] number);
        case (number)
            3'd4, 3'd5: descending = 1'b1;
            default: descending = 1'b0;
        endcase
    endfunction

    function automatic logic [4:0] first_address(input logic [2:0] number);
        first_address = descending(number) ? HIGH_ADDRESS : LOW_ADDRESS;
    endfunction

    // data backgrounds
    // Every pair of bits differs in at least one of them, so coupling inside a word is seen.
    function automatic logic [7:0] background_word(input logic [1:0] index);
        case (index)
            2'd0: background_word = 8'h00;
            2'd1: background_word = 8'h55;
            2'd2: background_word = 8'h33;
            default: background_word = 8'h0F;
        endcase
    endfunction

    // elements with a read and a write
    function automatic logic two_operations(input logic [2:0] number);
        two_operations = number >= 3'd2 && number <= 3'd5;
    endfunction

    // decode the current operation
    logic       operation_write;
    logic       operation_inverse;
    logic [7:0] operation_data;

    always_comb begin
        case (element)
            3'd1: begin operation_write = 1'b1;  operation_inverse = 1'b0;   end
            3'd2: begin operation_write = phase; operation_inverse = phase;  end
            3'd3: begin operation_write = phase; operation_inverse = !phase; end
            3'd4: begin operation_write = phase; operation_inverse = phase;  end
            3'd5: begin operation_write = phase; operation_inverse = !phase; end
            default: begin operation_write = 1'b0; operation_inverse = 1'b0; end
        endcase
        operation_data = background_word(background) ^ {8{operation_inverse}};
    end

    // start on a rising edge of start
    // A start held high therefore runs one test, and done and fail keep the verdict until the next rise.
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n)
            start_last <= 1'b0;
        else
            start_last <= start;
    end

    assign launch = start && !start_last && !busy;

    // step through the elements and backgrounds
    logic last_in_element;
    logic last_phase;

    assign last_phase = !two_operations(element) || phase;
    assign last_in_element = address == (descending(element) ? LOW_ADDRESS : HIGH_ADDRESS);

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            running <= 1'b0;
            background <= 2'd0;
            element <= 3'd1;
            phase <= 1'b0;
            address <= LOW_ADDRESS;
        end else if (launch) begin
            running <= 1'b1;
            background <= 2'd0;
            element <= 3'd1;
            phase <= 1'b0;
            address <= first_address(3'd1);
        end else if (running) begin
            if (!last_phase) begin
                phase <= 1'b1;
            end else begin
                phase <= 1'b0;
                if (!last_in_element) begin
                    address <= descending(element) ? address - 5'd1 : address + 5'd1;
                end else if (element != 3'd6) begin
                    element <= element + 3'd1;
                    address <= first_address(element + 3'd1);
                end else begin
                    element <= 3'd1;
                    address <= first_address(3'd1);
                    background <= background + 2'd1;
                    if (background == 2'd3)
                        running <= 1'b0;
                end
            end
        end
    end

    // launch the macro's inputs on the falling edge
    // They change half a cycle after the macro's capturing edge, well clear of its 0.5 ns hold.
    // On a read, D carries the expected word for the compare.
    always_ff @(negedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            WE <= 1'b0;
            A <= LOW_ADDRESS;
            D <= 8'h00;
            check <= 1'b0;
        end else if (running) begin
            WE <= operation_write;
            A <= address;
            D <= operation_data;
            check <= !operation_write;
        end else begin
            WE <= 1'b0;
            check <= 1'b0;
        end
    end

    // keep the macro awake
    // SLEEP stays low from reset on. With CLK running, no fall of SLEEP could leave the macro the
    // 20 ns it needs before its next edge.
    assign SLEEP = 1'b0;

    // compare Q one cycle after the read's edge
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            compare_pending <= 1'b0;
            compare_address <= LOW_ADDRESS;
            compare_data <= 8'h00;
        end else begin
            compare_pending <= check;
            compare_address <= A;
            compare_data <= D;
        end
    end

    // hold the verdict and the first failing address
    // The flag is a data expression rather than an if, so an unknown Q leaves fail unknown in RTL as it
    // does in the gates, where an if would read it as a pass.
    logic mismatch;
    logic first_failure;

    assign mismatch = compare_pending & (Q != compare_data);
    assign first_failure = !fail & mismatch;

    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            busy <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
            fail_address <= LOW_ADDRESS;
        end else if (launch) begin
            busy <= 1'b1;
            done <= 1'b0;
            fail <= 1'b0;
            fail_address <= LOW_ADDRESS;
        end else begin
            fail <= fail | mismatch;
            fail_address <= first_failure ? compare_address : fail_address;
            if (busy && !running && !check && !compare_pending) begin
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

endmodule
