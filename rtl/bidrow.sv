// Bidrow behavioural model

`timescale 1ns / 1ps

module bidrow #(
    parameter real SETUP = 1.0,
    parameter real HOLD = 0.5,
    parameter real ACCESS_MIN = 1.3,
    parameter real ACCESS_MAX = 5.0,
    parameter real WAKE = 20.0
) (
    input  logic       CLK,
    input  logic       WE,
    input  logic [4:0] A,
    input  logic [7:0] D,
    output logic [7:0] Q,
    input  logic       SLEEP
);

    localparam int WORDS = 32;
    localparam realtime LONG_AGO = -1.0e9;

    typedef enum int {
        NO_FAULT,
        STUCK_AT,
        TRANSITION,
        INVERSION,
        IDEMPOTENT,
        STATE,
        ADDRESS_OTHER,
        ADDRESS_BOTH,
        ADDRESS_NONE
    } fault_kind;

    logic [7:0] cells [0:WORDS-1];

    // injected fault
    fault_kind fault = NO_FAULT;
    int        victim_word;
    int        victim_bit;
    logic      victim_value;
    int        aggressor_word;
    int        aggressor_bit;
    logic      aggressor_rising;
    logic      aggressor_state;
    int        fault_address;
    logic [7:0] floating_read;

    // pin timing
    realtime input_change = LONG_AGO;
    realtime edge_time = LONG_AGO;
    realtime sleep_fall = LONG_AGO;
    logic    previous_sleep = 1'bx;
    logic    captured_write;
    logic [4:0] captured_address;
    int      violations = 0;

    // read data on its way to Q
    logic [7:0] q_next;
    event read_started;

    initial Q = 8'hxx;

    // fault injection
    task automatic clear_faults();
        fault = NO_FAULT;
    endtask

    task automatic fill(input logic [7:0] value);
        for (int word = 0; word < WORDS; word++)
            cells[word] = value;
        apply_forced();
    endtask

    task automatic stuck_at(input int word, input int bit_index, input logic value);
        fault = STUCK_AT;
        victim_word = word;
        victim_bit = bit_index;
        victim_value = value;
        apply_forced();
    endtask

    // A rising transition fault keeps the cell from going 0 to 1, a falling one from 1 to 0.
    task automatic transition(input int word, input int bit_index, input logic rising);
        fault = TRANSITION;
        victim_word = word;
        victim_bit = bit_index;
        aggressor_rising = rising;
    endtask

    task automatic coupling_inversion(input int from_word, input int from_bit, input logic rising,
                                      input int to_word, input int to_bit);
        fault = INVERSION;
        aggressor_word = from_word;
        aggressor_bit = from_bit;
        aggressor_rising = rising;
        victim_word = to_word;
        victim_bit = to_bit;
    endtask

    task automatic coupling_idempotent(input int from_word, input int from_bit, input logic rising,
                                       input int to_word, input int to_bit, input logic value);
        fault = IDEMPOTENT;
        aggressor_word = from_word;
        aggressor_bit = from_bit;
        aggressor_rising = rising;
        victim_word = to_word;
        victim_bit = to_bit;
        victim_value = value;
    endtask

    // The victim holds the value for as long as the aggressor holds the state.
    task automatic coupling_state(input int from_word, input int from_bit, input logic state,
                                  input int to_word, input int to_bit, input logic value);
        fault = STATE;
        aggressor_word = from_word;
        aggressor_bit = from_bit;
        aggressor_state = state;
        victim_word = to_word;
        victim_bit = to_bit;
        victim_value = value;
        apply_forced();
    endtask

    // The address reaches the other word instead of its own.
    task automatic address_other(input int address, input int word);
        fault = ADDRESS_OTHER;
        fault_address = address;
        victim_word = word;
    endtask

    // The address reaches its own word and the other one. A read returns the AND of both.
    task automatic address_both(input int address, input int word);
        fault = ADDRESS_BOTH;
        fault_address = address;
        victim_word = word;
    endtask

    // The address reaches no word. Writes are lost, and a read returns what the sense amplifiers
    // make of two precharged bitlines, given as a word (8'hxx where it is not known).
    task automatic address_none(input int address, input logic [7:0] value);
        fault = ADDRESS_NONE;
        fault_address = address;
        floating_read = value;
    endtask

    // cell array with its faults
    task automatic apply_forced();
        if (fault == STUCK_AT
                || (fault == STATE && cells[aggressor_word][aggressor_bit] === aggressor_state))
            cells[victim_word][victim_bit] = victim_value;
    endtask

    task automatic store(input int word, input logic [7:0] data);
        logic [7:0] old_value;
        logic [7:0] new_value;
        logic       victim;

        old_value = cells[word];
        new_value = data;

        // block the faulty transition
        if (fault == TRANSITION && word == victim_word) begin
            if (aggressor_rising && old_value[victim_bit] === 1'b0)
                new_value[victim_bit] = 1'b0;
            if (!aggressor_rising && old_value[victim_bit] === 1'b1)
                new_value[victim_bit] = 1'b1;
        end
        cells[word] = new_value;

        // disturb the victim after the aggressor's write
        if ((fault == INVERSION || fault == IDEMPOTENT) && word == aggressor_word
                && old_value[aggressor_bit] === !aggressor_rising
                && new_value[aggressor_bit] === aggressor_rising) begin
            victim = cells[victim_word][victim_bit];
            cells[victim_word][victim_bit] = fault == INVERSION ? !victim : victim_value;
        end

        apply_forced();
    endtask

    task automatic write_address(input int address, input logic [7:0] data);
        if (fault == ADDRESS_OTHER && address == fault_address) begin
            store(victim_word, data);
        end else if (fault == ADDRESS_BOTH && address == fault_address) begin
            store(address, data);
            store(victim_word, data);
        end else if (!(fault == ADDRESS_NONE && address == fault_address)) begin
            store(address, data);
        end
    endtask

    function automatic logic [7:0] read_address(input int address);
        if (fault == ADDRESS_OTHER && address == fault_address)
            return cells[victim_word];
        if (fault == ADDRESS_BOTH && address == fault_address)
            return cells[address] & cells[victim_word];
        if (fault == ADDRESS_NONE && address == fault_address)
            return floating_read;
        return cells[address];
    endfunction

    // timing violations
    // Unknown bits are found by reduction because $isunknown of a concatenation is always 1 in
    // Icarus 13. Any violation leaves the addressed word and Q unknown, and every word when the address is.
    task automatic violation(input string what);
        violations++;
        $display("%m: %s violation at %0.3f ns", what, $realtime);
        if (^captured_address === 1'bx) begin
            for (int word = 0; word < WORDS; word++)
                cells[word] = 8'hxx;
        end else begin
            cells[captured_address] = 8'hxx;
        end
        q_next = 8'hxx;
        -> read_started;
    endtask

    // capture on the rising edge
    always @(posedge CLK) begin
        if (SLEEP !== 1'b1) begin
            edge_time = $realtime;
            captured_write = WE;
            captured_address = A;

            if (SLEEP !== 1'b0)
                violation("unknown SLEEP");
            else if ($realtime - sleep_fall < WAKE)
                violation("wake");
            else if ($realtime - input_change < SETUP)
                violation("setup");
            else if (^{WE, A} === 1'bx)
                violation("unknown input");
            else if (WE && ^D === 1'bx)
                violation("unknown data");
            else if (WE) begin
                write_address(A, D);
            end else begin
                q_next = read_address(A);
                -> read_started;
            end
        end
    end

    // check hold
    always @(WE or A or D) begin
        if (SLEEP !== 1'b1 && $realtime - edge_time < HOLD)
            violation("hold");
        input_change = $realtime;
    end

    // track sleep entry and wake
    // SLEEP may rise only once the cycle has ended, taken as the longest access time.
    always @(SLEEP) begin
        if (SLEEP === 1'b1 && $realtime - edge_time < ACCESS_MAX)
            violation("sleep entry");
        if (SLEEP === 1'b0 && previous_sleep === 1'b1)
            sleep_fall = $realtime;
        previous_sleep = SLEEP;
    end

    // drive Q
    // Q is unknown from ACCESS_MIN, the fastest access time measured (ff_hot), to ACCESS_MAX, the
    // specification's access time limit, and then holds until the next read.
    always @(read_started) begin
        #(ACCESS_MIN) Q = 8'hxx;
        #(ACCESS_MAX - ACCESS_MIN) Q = q_next;
    end

endmodule
