`timescale 1ns/1ps

module bist_tb;

    localparam real PERIOD = 5.0;
    localparam real SHORT_SCALE = 20000.0;
    localparam logic [7:0] SHORT_CELL = {4'd6, 4'd9};

    // HB comes within 5 mV of its tap 0.83 us after HOLD closes at slow (hbrecovery bench), and the first
    // read after a stress hold must not come sooner.
    localparam real RECOVERY_NS = 830.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        we = 1'b0;
    logic        re = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    logic        tm_en = 1'b0;
    logic        tm_stress = 1'b0;
    logic [7:0]  wait_cycles = '0;
    logic [15:0] q = '0;

    wire [15:0] wwl_sel, rwl_sel, wdata, dout;
    wire        boost, wen, hold, pdis, sae, busy, tm_done;
    wire [8:0]  tm_fails;
    wire [7:0]  tm_first;

    asaki_ctrl dut (
        .clk (clk), .rst_n (rst_n), .we (we), .re (re), .addr (addr), .din (din), .q (q),
        .tm_en (tm_en), .tm_stress (tm_stress), .wait_cycles (wait_cycles),
        .wwl_sel (wwl_sel), .rwl_sel (rwl_sel), .boost (boost), .wdata (wdata), .wen (wen),
        .hold (hold), .pdis (pdis), .sae (sae), .dout (dout), .busy (busy),
        .tm_done (tm_done), .tm_fails (tm_fails), .tm_first (tm_first)
    );

    // array model, driven from what the controller puts on the array
    logic        model_write = 1'b0;
    logic [3:0]  model_row = '0;
    logic [15:0] model_din = '0;
    logic        short_hold = 1'b0;
    wire  [15:0] model_dout;

    // WBL sits at ground only with HOLD open, the drivers on, zero data and no write word line
    wire stress = hold === 1'b0 && wen === 1'b1 && wwl_sel === '0 && wdata === '0;

    // The model's read port answers READ_DELAY_NS after the start of a read, but the row shows on
    // RWL_SEL only a cycle later, so Q is taken from margin() when SAE rises and the port's answer,
    // which comes after the controller has registered DOUT, is only compared with it.
    logic model_read = 1'b0;

    asaki_model #(.SHORT_SCALE(SHORT_SCALE)) model (
        .write (model_write), .read (model_read), .row (model_row), .din (model_din), .stress (stress),
        .short_hold (short_hold), .short_cell (SHORT_CELL), .dout (model_dout)
    );

    always #(PERIOD / 2) clk = !clk;

    int failures = 0;
    int flagged = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    function automatic logic [15:0] checkerboard(input int line);
        return line % 2 ? 16'h5555 : 16'hAAAA;
    endfunction

    function automatic int line_of(input logic [15:0] lines);
        for (int r = 0; r < 16; r++)
            if (lines[r])
                return r;
        return -1;
    endfunction

    // what the bench saw in one test
    logic        in_test = 1'b0;
    int          writes, reads;
    int          written [16];
    int          read_count [16];
    logic        wrong [256];
    logic        flipped [256];
    realtime     writes_end_ns, first_read_ns, stress_on_ns, stress_off_ns;
    int          stress_count;

    task automatic clear_record;
        writes = 0;
        reads = 0;
        stress_count = 0;
        writes_end_ns = -1.0;
        first_read_ns = -1.0;
        stress_on_ns = -1.0;
        stress_off_ns = -1.0;
        for (int r = 0; r < 16; r++) begin
            written[r] = 0;
            read_count[r] = 0;
        end
        for (int i = 0; i < 256; i++)
            wrong[i] = 1'b0;
    endtask

    function automatic logic [15:0] flipped_word(input int line);
        logic [15:0] word;
        for (int column = 0; column < 16; column++)
            word[column] = flipped[line * 16 + column];
        return word;
    endfunction

    task automatic flip_none;
        for (int i = 0; i < 256; i++)
            flipped[i] = 1'b0;
    endtask

    // A row is written when its word line is released with the drivers on and HOLD open, after the
    // boost has fired, and it must hold the checkerboard word of that row.
    logic [15:0] selected = '0;
    logic        boosted = 1'b0;

    always @(posedge boost)
        if (selected != '0)
            boosted = 1'b1;

    always @(wwl_sel) begin
        if (!$onehot0(wwl_sel))
            fail($sformatf("write word lines %h", wwl_sel));
        if (selected != '0 && wwl_sel != selected) begin
            int line;
            line = line_of(selected);
            if (wen !== 1'b1 || hold !== 1'b0)
                fail($sformatf("row %0d released with wen %b and hold %b", line, wen, hold));
            else if (!boosted)
                fail($sformatf("row %0d written without the boost", line));
            else begin
                if (in_test && wdata !== checkerboard(line))
                    fail($sformatf("row %0d written with %h", line, wdata));
                model_row = 4'(line);
                model_din = wdata;
                model_write = 1'b1;
                #0.1 model_write = 1'b0;
                writes++;
                written[line]++;
            end
        end
        selected = wwl_sel;
        boosted = 1'b0;
    end

    // The latches decide when SAE rises. Each column's bit is the model's read of its cell at that
    // moment, a one where its margin says so for a stored one or not for a stored zero. A cell marked
    // in flipped reads the other way, as a stuck latch would.
    always @(posedge sae) begin
        logic [15:0] bits;
        logic [15:0] word;
        int line;
        line = line_of(rwl_sel);
        if (pdis !== 1'b0 || !$onehot(rwl_sel)) begin
            fail($sformatf("sae with pdis %b and read word lines %h", pdis, rwl_sel));
            q <= #1.0 'x;
        end else begin
            word = checkerboard(line);
            for (int column = 0; column < 16; column++) begin
                int index;
                real margin;
                index = line * 16 + column;
                margin = model.margin(index);
                bits[column] = (model.stored[index] ? margin > 0.0 : !(margin > 0.0)) ^ flipped[index];
                if (in_test)
                    wrong[index] = bits[column] !== word[column];
            end
            q <= #1.0 bits;
            if (in_test) begin
                reads++;
                read_count[line]++;
            end
            model_row = 4'(line);
            model_read = 1'b1;
            #0.1 model_read = 1'b0;
            #(model.READ_DELAY_NS) if (model_dout !== (bits ^ flipped_word(line)))
                fail($sformatf("row %0d: the model's read port gave %h where margin() gave %h", line, model_dout,
                               bits ^ flipped_word(line)));
        end
    end

    always @(negedge pdis)
        if (in_test && first_read_ns < 0.0)
            first_read_ns = $realtime;

    always @(posedge hold)
        if (in_test && writes == 16 && writes_end_ns < 0.0)
            writes_end_ns = $realtime;

    always @(stress)
        if (in_test) begin
            if (stress) begin
                stress_on_ns = $realtime;
                stress_count++;
            end else
                stress_off_ns = $realtime;
        end

    // array interlocks
    always @(hold or wen)
        if (hold === 1'b1 && wen === 1'b1)
            fail("hold and wen both on");

    always @(wen or hold)
        if (rst_n && wwl_sel !== '0)
            fail("wen or hold moved while a write word line was selected");

    // Outside a write the drivers may be on with HOLD open only on zero data, and HOLD may be open with
    // the drivers off only for the half cycle before WEN, so each case lasts at most one cycle.
    realtime loaded_ns = -1.0;
    realtime floating_ns = -1.0;

    always @(hold or wen or wwl_sel or wdata) begin
        if (hold === 1'b0 && wen === 1'b1 && wwl_sel === '0 && wdata !== '0) begin
            if (loaded_ns < 0.0)
                loaded_ns = $realtime;
        end else
            loaded_ns = -1.0;
        if (hold === 1'b0 && wen === 1'b0) begin
            if (floating_ns < 0.0)
                floating_ns = $realtime;
        end else
            floating_ns = -1.0;
    end

    always @(posedge clk) begin
        if (loaded_ns >= 0.0 && $realtime - loaded_ns > PERIOD) begin
            fail($sformatf("data %h left on the drivers with hold open and no word line", wdata));
            loaded_ns = -1.0;
        end
        if (floating_ns >= 0.0 && $realtime - floating_ns > PERIOD) begin
            fail("hold open with the drivers off");
            floating_ns = -1.0;
        end
    end

    // Requests change on every falling edge of a test, so the edge that starts it and every edge after
    // it see some. The controller must ignore all of them.
    int seed = 11;

    always @(negedge clk)
        if (in_test && !tm_done) begin
            {we, re} = 2'($urandom(seed));
            addr = 4'($urandom(seed));
            din = 16'($urandom(seed));
        end else
            {we, re} = 2'b00;

    // BUSY must stay high from the edge that starts a test to the edge that raises TM_DONE.
    logic started = 1'b0;

    always @(negedge clk)
        if (started && !tm_done && busy !== 1'b1)
            fail("busy low in a test");

    // The short cell's retention must end within half the wait, so that it fails by a clear margin.
    task automatic check_short(input int waited);
        realtime half_ns = 0.5 * waited * 1024 * PERIOD;
        int index = SHORT_CELL;
        #(half_ns);
        if (model.margin(index) > 0.0)
            fail($sformatf("short cell still holds after half the wait (margin %0.3f V)", model.margin(index)));
    endtask

    task automatic run_case(input logic [7:0] waited, input logic stressed, input logic short_cell, input string stuck);
        int expected_fails = 0;
        logic [7:0] expected_first = '0;
        realtime hold_ns = waited * 1024 * PERIOD;
        int cycles = 0;
        string name;

        name = $sformatf("wait %0d", waited);
        if (stressed)
            name = {name, ", stress"};
        if (short_cell)
            name = {name, ", short cell"};
        if (stuck != "")
            name = {name, ", ", stuck};
        clear_record();
        wait_cycles = waited;
        tm_stress = stressed;
        short_hold = short_cell;
        @(negedge clk);
        in_test = 1'b1;
        tm_en = 1'b1;
        @(posedge clk);
        #0.1;
        if (busy !== 1'b1)
            fail({name, ": busy did not rise on the edge after tm_en"});
        started = 1'b1;
        fork
            if (short_cell)
                check_short(waited);
        join_none
        while (tm_done !== 1'b1 && cycles < 300000) begin
            @(posedge clk);
            cycles++;
        end
        #0.1;
        started = 1'b0;
        in_test = 1'b0;
        if (tm_done !== 1'b1)
            fail({name, ": tm_done never rose"});
        if (busy !== 1'b0)
            fail({name, ": busy high with tm_done"});

        // reference from the model's reads
        for (int index = 0; index < 256; index++)
            if (wrong[index]) begin
                if (expected_fails == 0)
                    expected_first = 8'(index);
                expected_fails++;
            end
        if (tm_fails !== 9'(expected_fails) || tm_first !== expected_first)
            fail($sformatf("%s: reported %0d failing bits, first %h; the model read %0d, first %h",
                           name, tm_fails, tm_first, expected_fails, expected_first));
        if (short_cell && tm_fails !== '0 && tm_first === SHORT_CELL)
            flagged++;
        else if (short_cell)
            fail({name, ": short cell not flagged"});

        // sequence
        if (writes != 16 || reads != 16)
            fail($sformatf("%s: %0d writes and %0d reads", name, writes, reads));
        for (int r = 0; r < 16; r++)
            if (written[r] != 1 || read_count[r] != 1)
                fail($sformatf("%s: row %0d written %0d and read %0d times", name, r, written[r], read_count[r]));
        if (stressed && waited != 0) begin
            if (stress_count != 1)
                fail($sformatf("%s: %0d stress holds", name, stress_count));
            else if (stress_off_ns - stress_on_ns != hold_ns)
                fail($sformatf("%s: stress hold of %0.1f ns", name, stress_off_ns - stress_on_ns));
            if (first_read_ns - writes_end_ns < hold_ns + RECOVERY_NS)
                fail($sformatf("%s: first read %0.1f ns after the writes", name, first_read_ns - writes_end_ns));
        end else begin
            if (stress_count != 0)
                fail($sformatf("%s: %0d stress holds", name, stress_count));
            if (first_read_ns - writes_end_ns < hold_ns || first_read_ns - writes_end_ns > hold_ns + 4 * PERIOD)
                fail($sformatf("%s: first read %0.1f ns after the writes, hold %0.1f ns", name,
                               first_read_ns - writes_end_ns, hold_ns));
        end

        // TM_DONE holds the results while TM_EN stays high, and drops on the first edge without it
        repeat (3) @(posedge clk);
        #0.1;
        if (tm_done !== 1'b1 || busy !== 1'b0 || writes != 16)
            fail({name, ": tm_done dropped, or a new test started, with tm_en still high"});
        @(negedge clk) tm_en = 1'b0;
        @(posedge clk);
        #0.1;
        if (tm_done !== 1'b0)
            fail({name, ": tm_done still high after tm_en fell"});
        if (tm_fails !== 9'(expected_fails) || tm_first !== expected_first)
            fail({name, ": results lost when tm_done fell"});

        $display("%-28s tm_fails = %0d (model %0d), tm_first = %h (model %h), first read %0.1f ns after the writes",
                 name, tm_fails, expected_fails, tm_first, expected_first, first_read_ns - writes_end_ns);
        short_hold = 1'b0;
        flip_none();
        repeat (2) @(posedge clk);
    endtask

    initial begin
        repeat (2) @(posedge clk);
        #1 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        flip_none();
        run_case(8'd0, 1'b0, 1'b0, "");
        run_case(8'd0, 1'b1, 1'b0, "");
        run_case(8'd1, 1'b0, 1'b0, "");
        run_case(8'd1, 1'b1, 1'b0, "");
        run_case(8'd255, 1'b0, 1'b0, "");
        run_case(8'd255, 1'b1, 1'b0, "");
        run_case(8'd1, 1'b0, 1'b1, "");
        run_case(8'd1, 1'b1, 1'b1, "");

        // reading order and width of the count: three cells of two rows, and then every cell
        flipped[12 * 16 + 15] = 1'b1;
        flipped[3 * 16 + 4] = 1'b1;
        flipped[3 * 16 + 0] = 1'b1;
        run_case(8'd0, 1'b0, 1'b0, "three stuck cells");
        for (int i = 0; i < 256; i++)
            flipped[i] = 1'b1;
        run_case(8'd0, 1'b0, 1'b0, "every cell stuck");

        $display("failures = %0d", failures);
        $display("short_hold_flagged = %0d", flagged);
        $finish;
    end

endmodule
