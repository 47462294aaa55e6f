// March C- BIST testbench

`timescale 1ns / 1ps

module bist_tb;

    localparam real PERIOD = 20.0;
    localparam int TIMEOUT_CYCLES = 1400;
    localparam int HOLD_CYCLES = 50;
    localparam int OPERATIONS = 1280;
    localparam int WRITES_PER_TEST = 640;
    localparam int READS_PER_TEST = 640;
    localparam int CYCLES_PER_TEST = 1283;

    // BIST and memory
    logic       CLK = 1'b0;
    logic       reset_n = 1'b1;
    logic       start = 1'b0;
    logic       busy;
    logic       done;
    logic       fail;
    logic [4:0] fail_address;
    logic       WE;
    logic [4:0] A;
    logic [7:0] D;
    logic [7:0] Q;
    logic       SLEEP;

    // memory driven by the bench alone
    logic       probe_clk = 1'b0;
    logic       probe_we = 1'b0;
    logic [4:0] probe_a = 5'd0;
    logic [7:0] probe_d = 8'h00;
    logic [7:0] probe_q;
    logic       probe_sleep = 1'b0;

    // reference March C- operations
    logic       reference_write [OPERATIONS];
    logic [4:0] reference_address [OPERATIONS];
    logic [7:0] reference_data [OPERATIONS];
    int         reference_count = 0;

    // what the bench saw of one test
    int   failures = 0;
    int   operation = 0;
    int   order_errors = 0;
    int   writes = 0;
    int   reads = 0;
    int   unknown_compares = 0;
    logic compare_due = 1'b0;

    // unknown outputs
    logic       watch_outputs = 1'b0;
    logic       verdict_may_be_unknown = 1'b0;
    logic [7:0] unknown_seen = 8'h00;

    always #(PERIOD / 2) CLK = !CLK;

    bist controller (
        .CLK, .reset_n, .start, .busy, .done, .fail, .fail_address,
        .WE, .A, .D, .SLEEP, .Q
    );

    bidrow memory (.CLK, .WE, .A, .D, .Q, .SLEEP);

    bidrow probe (
        .CLK(probe_clk), .WE(probe_we), .A(probe_a), .D(probe_d), .Q(probe_q), .SLEEP(probe_sleep)
    );

    // stop a hung run
    initial begin
        #(PERIOD * TIMEOUT_CYCLES * 50);
        $fatal(1, "bist_tb: watchdog expired");
    end

    task automatic miss(input string message);
        failures++;
        $display("bist_tb: FAIL %s", message);
    endtask

    // build the reference operation list
    // Every element runs upward except 4 and 5. A read carries its expected word on D.
    task automatic add_operation(input logic write, input int address, input logic [7:0] data);
        reference_write[reference_count] = write;
        reference_address[reference_count] = address;
        reference_data[reference_count] = data;
        reference_count++;
    endtask

    task automatic build_reference();
        logic [7:0] backgrounds [4] = '{8'h00, 8'h55, 8'h33, 8'h0F};
        logic [7:0] zero;
        logic [7:0] one;

        foreach (backgrounds[index]) begin
            zero = backgrounds[index];
            one = ~zero;

            // element 1: w0
            for (int address = 0; address < 32; address++)
                add_operation(1'b1, address, zero);

            // element 2: r0, w1
            for (int address = 0; address < 32; address++) begin
                add_operation(1'b0, address, zero);
                add_operation(1'b1, address, one);
            end

            // element 3: r1, w0
            for (int address = 0; address < 32; address++) begin
                add_operation(1'b0, address, one);
                add_operation(1'b1, address, zero);
            end

            // element 4: r0, w1 downward
            for (int address = 31; address >= 0; address--) begin
                add_operation(1'b0, address, zero);
                add_operation(1'b1, address, one);
            end

            // element 5: r1, w0 downward
            for (int address = 31; address >= 0; address--) begin
                add_operation(1'b0, address, one);
                add_operation(1'b1, address, zero);
            end

            // element 6: r0
            for (int address = 0; address < 32; address++)
                add_operation(1'b0, address, zero);
        end

        if (reference_count != OPERATIONS)
            miss($sformatf("reference list holds %0d operations, expected %0d", reference_count,
                           OPERATIONS));
    endtask

    // follow the operations the memory captures
    // A busy edge past the last operation only finishes the compare, so it must not write.
    always @(posedge CLK) begin
        if (compare_due && ^Q === 1'bx)
            unknown_compares++;
        compare_due = 1'b0;

        if (busy === 1'b1) begin
            if (operation < OPERATIONS) begin
                if ({WE, A, D} !== {reference_write[operation], reference_address[operation],
                                    reference_data[operation]}) begin
                    if (order_errors == 0)
                        $display("bist_tb: operation %0d is WE %b A %0d D %h, expected WE %b A %0d D %h",
                                 operation, WE, A, D, reference_write[operation],
                                 reference_address[operation], reference_data[operation]);
                    order_errors++;
                end
                if (WE === 1'b0) begin
                    reads++;
                    compare_due = 1'b1;
                end
            end
            if (WE === 1'b1)
                writes++;
            operation++;
        end
    end

    // record unknown outputs
    // Only new unknown outputs are printed, because the check runs on every edge.
    task automatic check_known(input string when);
        logic [7:0] seen;
        seen = {^busy === 1'bx, ^done === 1'bx, ^fail === 1'bx, ^fail_address === 1'bx,
                ^WE === 1'bx, ^A === 1'bx, ^D === 1'bx, ^SLEEP === 1'bx};

        // leave out fail and fail_address after an unknown read
        if (verdict_may_be_unknown)
            seen[5:4] = 2'b00;

        if ((seen & ~unknown_seen) != 8'h00)
            $display("bist_tb: unknown outputs %b (busy done fail fail_address WE A D SLEEP) %s, %0.1f ns",
                     seen, when, $realtime);
        unknown_seen |= seen;
    endtask

    always @(CLK)
        if (watch_outputs)
            check_known("on a clock edge");

    // Reset is applied and released 2 ns after a rising edge, clear of the falling edge on which
    // the launch flops capture.
    task automatic reset_controller();
        @(posedge CLK) #2 reset_n = 1'b0;
        @(posedge CLK) #2 reset_n = 1'b1;
    endtask

    // run the BIST once and judge its verdict
    // An expected fail of x means an unknown verdict, which must come with unknown reads. A held
    // start stays high for HOLD_CYCLES after done, and the verdict must last through them.
    task automatic run_test(input string name, input logic expect_fail, input logic [4:0] expect_address,
                            input logic restart = 1'b0, input logic hold_start = 1'b0);
        int   cycles;
        int   violations;
        logic held = 1'b1;

        if (!restart)
            reset_controller();
        operation = 0;
        order_errors = 0;
        writes = 0;
        reads = 0;
        unknown_compares = 0;
        violations = memory.violations;

        @(negedge CLK) start = 1'b1;
        @(negedge CLK) start = hold_start;
        if (busy !== 1'b1 || done !== 1'b0)
            miss($sformatf("%s: busy %b and done %b after start", name, busy, done));

        cycles = 0;
        while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(posedge CLK);
            cycles++;
        end
        #1;

        if (hold_start && cycles < TIMEOUT_CYCLES) begin
            repeat (HOLD_CYCLES) @(posedge CLK);
            #1;
            held = done === 1'b1 && busy === 1'b0;
        end
        start = 1'b0;

        if (!held)
            miss($sformatf("%s: done %b and busy %b %0d cycles after done with start held high", name,
                           done, busy, HOLD_CYCLES));
        else if (done !== 1'b1)
            miss($sformatf("%s: no done within %0d cycles", name, TIMEOUT_CYCLES));
        else if (busy !== 1'b0)
            miss($sformatf("%s: busy still high with done", name));
        else if (fail !== expect_fail)
            miss($sformatf("%s: fail %b, expected %b", name, fail, expect_fail));
        else if (expect_fail === 1'b1 && fail_address !== expect_address)
            miss($sformatf("%s: first failing address %0d, expected %0d", name, fail_address,
                           expect_address));
        else if (order_errors != 0)
            miss($sformatf("%s: %0d operations differ from March C-", name, order_errors));
        else if (writes != WRITES_PER_TEST)
            miss($sformatf("%s: %0d writes, expected %0d", name, writes, WRITES_PER_TEST));
        else if (reads != READS_PER_TEST)
            miss($sformatf("%s: %0d reads, expected %0d", name, reads, READS_PER_TEST));
        else if (cycles != CYCLES_PER_TEST)
            miss($sformatf("%s: done after %0d cycles, expected %0d", name, cycles, CYCLES_PER_TEST));
        else if ((expect_fail === 1'bx) != (unknown_compares != 0))
            miss($sformatf("%s: Q unknown at %0d compares", name, unknown_compares));
        else if (memory.violations != violations)
            miss($sformatf("%s: %0d pin timing violations at the memory", name,
                           memory.violations - violations));
        else if (expect_fail === 1'b1)
            $display("bist_tb: pass %s, flagged at address %0d after %0d cycles", name,
                     fail_address, cycles);
        else if (expect_fail === 1'bx)
            $display("bist_tb: pass %s, fail unknown after %0d unknown compares", name,
                     unknown_compares);
        else
            $display("bist_tb: pass %s, no fail after %0d cycles", name, cycles);
    endtask

    // memory cycle driven by the bench
    // Inputs change 10 ns before the edge and are held to the next call.
    task automatic probe_cycle(input logic write, input logic [4:0] address, input logic [7:0] data);
        probe_we = write;
        probe_a = address;
        probe_d = data;
        #10 probe_clk = 1'b1;
        #10 probe_clk = 1'b0;
    endtask

    task automatic expect_q(input string name, input logic [7:0] expected);
        if (probe_q !== expected)
            miss($sformatf("model %s: Q %h, expected %h", name, probe_q, expected));
        else
            $display("bist_tb: pass model %s", name);
    endtask

    task automatic expect_violations(input string name, input int expected);
        if (probe.violations != expected)
            miss($sformatf("model %s: %0d violations, expected %0d", name, probe.violations, expected));
    endtask

    // check the behavioural memory on its own
    task automatic test_model();
        probe.fill(8'h00);

        // write two words and read one
        probe_cycle(1'b1, 5'd3, 8'hA5);
        probe_cycle(1'b1, 5'd4, 8'h5A);
        probe_cycle(1'b0, 5'd4, 8'h00);
        expect_q("read of word 4", 8'h5A);

        // Q through a read's access window
        probe_a = 5'd3;
        #10 probe_clk = 1'b1;
        #1 expect_q("Q held before the shortest access time", 8'h5A);
        #1 expect_q("Q unknown inside the access window", 8'hxx);
        #4 expect_q("Q after the longest access time", 8'hA5);
        #4 probe_clk = 1'b0;
        expect_violations("clean cycles", 0);

        // sleep ignores the clock and holds Q
        #10 probe_sleep = 1'b1;
        probe_cycle(1'b1, 5'd3, 8'h3C);
        probe_cycle(1'b0, 5'd4, 8'h00);
        #10 expect_q("Q through sleep", 8'hA5);
        probe_sleep = 1'b0;
        #20;
        probe_cycle(1'b0, 5'd4, 8'h00);
        probe_cycle(1'b0, 5'd3, 8'h00);
        expect_q("write in sleep ignored", 8'hA5);
        expect_violations("sleep and wake", 0);

        // state coupling
        probe.coupling_state(2, 5, 1'b1, 9, 1, 1'b0);
        probe_cycle(1'b1, 5'd9, 8'hFF);
        probe_cycle(1'b1, 5'd2, 8'h20);
        probe_cycle(1'b0, 5'd9, 8'h00);
        expect_q("victim cleared as the aggressor enters its state", 8'hFD);
        probe_cycle(1'b1, 5'd9, 8'hFF);
        probe_cycle(1'b0, 5'd9, 8'h00);
        expect_q("victim held while the aggressor keeps its state", 8'hFD);
        probe_cycle(1'b1, 5'd2, 8'h00);
        probe_cycle(1'b1, 5'd9, 8'hFF);
        probe_cycle(1'b0, 5'd9, 8'h00);
        expect_q("victim free once the aggressor leaves its state", 8'hFF);

        // address that reaches no word
        probe.address_none(12, 8'hC3);
        probe_cycle(1'b1, 5'd12, 8'h18);
        probe_cycle(1'b0, 5'd12, 8'h00);
        expect_q("read of an address that reaches no word", 8'hC3);
        probe.clear_faults();
        probe_cycle(1'b0, 5'd12, 8'h00);
        expect_q("word behind that address left as it was", 8'h00);
        expect_violations("faulty cells", 0);

        // setup violation on a write
        #9.5;
        probe_we = 1'b1;
        probe_a = 5'd7;
        probe_d = 8'h0F;
        #0.5 probe_clk = 1'b1;
        #10 probe_clk = 1'b0;
        expect_violations("setup", 1);
        probe_cycle(1'b0, 5'd7, 8'h00);
        expect_q("word after a setup violation", 8'hxx);

        // hold violation on a read
        probe_cycle(1'b1, 5'd8, 8'h81);
        probe_cycle(1'b0, 5'd3, 8'h00);
        probe_a = 5'd8;
        #10 probe_clk = 1'b1;
        #0.2 probe_a = 5'd9;
        #9.8 probe_clk = 1'b0;
        expect_violations("hold", 2);
        expect_q("read after a hold violation", 8'hxx);

        // edge too soon after a wake
        #10 probe_sleep = 1'b1;
        #10 probe_sleep = 1'b0;
        probe_cycle(1'b0, 5'd8, 8'h00);
        expect_violations("wake", 3);

        // write of unknown data
        #20;
        probe_cycle(1'b1, 5'd10, 8'h3x);
        expect_violations("unknown data", 4);
        probe_cycle(1'b0, 5'd10, 8'h00);
        expect_q("word after a write of unknown data", 8'hxx);
    endtask

    initial begin
        build_reference();

        // reset test
        // The outputs are sampled a few ns into reset, once the reset tree of the routed netlist
        // has settled, and then on every clock edge to the end of the run.
        #1 reset_n = 1'b0;
        #5 check_known("5 ns after reset is applied");
        watch_outputs = 1'b1;
        repeat (2) @(posedge CLK);
        #2 reset_n = 1'b1;
        repeat (3) @(posedge CLK);
        #1;
        if (done !== 1'b0 || busy !== 1'b0 || fail !== 1'b0 || WE !== 1'b0 || SLEEP !== 1'b0)
            miss("idle outputs after reset");

        test_model();

        // clean memory, once from reset and once restarted
        memory.clear_faults();
        memory.fill(8'h00);
        run_test("clean memory", 1'b0, 5'd0);
        run_test("clean memory restarted", 1'b0, 5'd0, 1'b1);

        // stuck-at faults
        memory.fill(8'h00);
        memory.stuck_at(9, 2, 1'b0);
        run_test("stuck-at 0, word 9 bit 2", 1'b1, 5'd9);
        memory.stuck_at(0, 7, 1'b1);
        run_test("stuck-at 1, word 0 bit 7", 1'b1, 5'd0);
        memory.stuck_at(31, 0, 1'b1);
        run_test("stuck-at 1, word 31 bit 0", 1'b1, 5'd31);

        // verdict held with start
        memory.stuck_at(13, 6, 1'b0);
        run_test("stuck-at 0, word 13 bit 6, start held high", 1'b1, 5'd13, 1'b0, 1'b1);

        // transition faults
        memory.clear_faults();
        memory.fill(8'h00);
        memory.transition(17, 5, 1'b1);
        run_test("rising transition, word 17 bit 5", 1'b1, 5'd17);
        memory.fill(8'h00);
        memory.transition(4, 1, 1'b0);
        run_test("falling transition, word 4 bit 1", 1'b1, 5'd4);

        // address decoder faults
        // The first failing address is the higher of the two in every case.
        memory.fill(8'h00);
        memory.address_other(6, 21);
        run_test("address 6 reaches word 21", 1'b1, 5'd21);
        memory.fill(8'h00);
        memory.address_other(27, 3);
        run_test("address 27 reaches word 3", 1'b1, 5'd27);
        memory.fill(8'h00);
        memory.address_both(12, 13);
        run_test("address 12 reaches words 12 and 13", 1'b1, 5'd13);
        memory.fill(8'h00);
        memory.address_both(30, 2);
        run_test("address 30 reaches words 30 and 2", 1'b1, 5'd30);
        memory.fill(8'h00);
        memory.address_other(31, 0);
        run_test("address 31 reaches word 0", 1'b1, 5'd31);

        // addresses that reach no word
        // A read of FF fails at the first read 0 of element 2, one of 00 at the read 1 of element 3.
        memory.fill(8'h00);
        memory.address_none(9, 8'hFF);
        run_test("address 9 reaches no word, read as FF", 1'b1, 5'd9);
        memory.fill(8'h00);
        memory.address_none(26, 8'h00);
        run_test("address 26 reaches no word, read as 00", 1'b1, 5'd26);

        // unknown read data
        // Fail must turn unknown, as it does in the gates, and it stays so until the next reset.
        memory.fill(8'h00);
        memory.address_none(4, 8'hxx);
        verdict_may_be_unknown = 1'b1;
        run_test("address 4 reaches no word, read unknown", 1'bx, 5'd0);
        reset_controller();
        verdict_may_be_unknown = 1'b0;

        // inversion coupling faults
        // The victim is the first failing address.
        memory.fill(8'h00);
        memory.coupling_inversion(5, 3, 1'b1, 20, 3);
        run_test("inversion on rise, aggressor 5 below victim 20", 1'b1, 5'd20);
        memory.fill(8'h00);
        memory.coupling_inversion(25, 6, 1'b1, 8, 6);
        run_test("inversion on rise, aggressor 25 above victim 8", 1'b1, 5'd8);
        memory.fill(8'h00);
        memory.coupling_inversion(1, 4, 1'b0, 30, 2);
        run_test("inversion on fall, aggressor 1 below victim 30", 1'b1, 5'd30);
        memory.fill(8'h00);
        memory.coupling_inversion(18, 0, 1'b0, 11, 0);
        run_test("inversion on fall, aggressor 18 above victim 11", 1'b1, 5'd11);

        // idempotent coupling faults
        memory.fill(8'h00);
        memory.coupling_idempotent(2, 1, 1'b1, 29, 1, 1'b0);
        run_test("idempotent rise to 0, aggressor 2 below victim 29", 1'b1, 5'd29);
        memory.fill(8'h00);
        memory.coupling_idempotent(22, 5, 1'b1, 10, 6, 1'b0);
        run_test("idempotent rise to 0, aggressor 22 above victim 10", 1'b1, 5'd10);
        memory.fill(8'h00);
        memory.coupling_idempotent(7, 0, 1'b1, 16, 0, 1'b1);
        run_test("idempotent rise to 1, aggressor 7 below victim 16", 1'b1, 5'd16);
        memory.fill(8'h00);
        memory.coupling_idempotent(14, 3, 1'b0, 26, 3, 1'b0);
        run_test("idempotent fall to 0, aggressor 14 below victim 26", 1'b1, 5'd26);
        memory.fill(8'h00);
        memory.coupling_idempotent(28, 4, 1'b0, 19, 4, 1'b0);
        run_test("idempotent fall to 0, aggressor 28 above victim 19", 1'b1, 5'd19);
        memory.fill(8'h00);
        memory.coupling_idempotent(3, 2, 1'b0, 23, 2, 1'b1);
        run_test("idempotent fall to 1, aggressor 3 below victim 23", 1'b1, 5'd23);
        memory.fill(8'h00);
        memory.coupling_idempotent(24, 6, 1'b0, 5, 6, 1'b1);
        run_test("idempotent fall to 1, aggressor 24 above victim 5", 1'b1, 5'd5);

        // idempotent coupling in bit 7
        // Bit 7 is 0 in every background, so each of these is seen through the order of one
        // element alone. The first needs element 4 downward, the other two element 5 downward.
        // The last is read wrong only by element 6.
        memory.fill(8'h00);
        memory.coupling_idempotent(21, 7, 1'b1, 12, 7, 1'b1);
        run_test("idempotent rise to 1, aggressor 21 above victim 12, bit 7", 1'b1, 5'd12);
        memory.fill(8'h00);
        memory.coupling_idempotent(28, 7, 1'b0, 19, 7, 1'b0);
        run_test("idempotent fall to 0, aggressor 28 above victim 19, bit 7", 1'b1, 5'd19);
        memory.fill(8'h00);
        memory.coupling_idempotent(3, 7, 1'b0, 23, 7, 1'b1);
        run_test("idempotent fall to 1, aggressor 3 below victim 23, bit 7", 1'b1, 5'd23);

        // state coupling faults
        // The first two fail at the victim's read 0 in element 2, the next two at its read 1 in
        // element 3. Inside a word, a victim that follows its aggressor is seen only in a background
        // where the two bits differ (55 here).
        memory.fill(8'h00);
        memory.coupling_state(11, 3, 1'b0, 24, 3, 1'b1);
        run_test("state 0 forces 1, aggressor 11 below victim 24", 1'b1, 5'd24);
        memory.fill(8'h00);
        memory.coupling_state(2, 0, 1'b1, 17, 0, 1'b1);
        run_test("state 1 forces 1, aggressor 2 below victim 17", 1'b1, 5'd17);
        memory.fill(8'h00);
        memory.coupling_state(20, 5, 1'b1, 6, 5, 1'b0);
        run_test("state 1 forces 0, aggressor 20 above victim 6", 1'b1, 5'd6);
        memory.fill(8'h00);
        memory.coupling_state(29, 6, 1'b0, 13, 6, 1'b0);
        run_test("state 0 forces 0, aggressor 29 above victim 13", 1'b1, 5'd13);
        memory.fill(8'h00);
        memory.coupling_state(22, 6, 1'b1, 22, 3, 1'b1);
        run_test("state 1 forces 1, bit 6 onto bit 3 of word 22", 1'b1, 5'd22);

        // coupling inside a word
        // Each pair of bits differs in one background alone (55, 33 and 0F in turn).
        memory.fill(8'h00);
        memory.coupling_idempotent(14, 1, 1'b1, 14, 0, 1'b1);
        run_test("idempotent rise to 1, bit 1 onto bit 0 of word 14", 1'b1, 5'd14);
        memory.fill(8'h00);
        memory.coupling_idempotent(27, 2, 1'b1, 27, 0, 1'b1);
        run_test("idempotent rise to 1, bit 2 onto bit 0 of word 27", 1'b1, 5'd27);
        memory.fill(8'h00);
        memory.coupling_idempotent(6, 4, 1'b1, 6, 0, 1'b1);
        run_test("idempotent rise to 1, bit 4 onto bit 0 of word 6", 1'b1, 5'd6);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_seen));
        $display("bist_tb: finished");
        $finish;
    end

endmodule
