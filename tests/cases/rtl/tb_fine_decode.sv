// Testbench of the fine bank's unit gating

`timescale 1ps / 1ps

module tb_fine_decode;

    logic [5:0]  fine;
    logic        prop;
    logic [5:3]  coarse;
    logic [42:0] on_units;
    logic [42:0] off_units;
    int          errors = 0;
    int          checked = 0;

    fine_decode dut (
        .fine      (fine),
        .prop      (prop),
        .coarse    (coarse),
        .on_units  (on_units),
        .off_units (off_units)
    );

    // Expected control of one group's unit j, from the bank's unit table
    // Units 0 to 2 are fine bits 0 to 2, units 3 to 9 the thermometer of
    // fine[5:3], and unit 10 prop.
    function automatic logic group_unit(input int j, input logic [5:0] f, input logic p);
        if (j <= 2) return f[j];
        if (j <= 9) return int'(f[5:3]) > j - 3;
        return p;
    endfunction

    // Expected control of unit k: base group 0 to 10, coarse bit 3 group 11 to 20
    // (no prop unit), coarse bit 4 group 21 to 31, coarse bit 5 group 32 to 42
    function automatic logic unit_live(input int k, input logic [5:0] f, input logic p,
                                       input logic [5:3] c);
        if (k <= 10) return group_unit(k, f, p);
        if (k <= 20) return c[3] & group_unit(k - 11, f, p);
        if (k <= 31) return c[4] & group_unit(k - 21, f, p);
        return c[5] & group_unit(k - 32, f, p);
    endfunction

    initial begin
        // Step every fine and prop code under every setting of the coarse bits
        for (int c = 0; c < 8; c++) begin
            for (int code = 0; code < 128; code++) begin
                coarse = 3'(c);
                {prop, fine} = 7'(code);
                #10;
                for (int k = 0; k < 43; k++) begin
                    if (on_units[k] !== unit_live(k, fine, prop, coarse)) begin
                        errors++;
                        if (errors <= 10)
                            $display("FAIL decode: coarse[5:3] %03b prop %0d fine %0d unit %0d on %b",
                                     coarse, prop, fine, k, on_units[k]);
                    end
                    if (off_units[k] !== ~on_units[k]) begin
                        errors++;
                        if (errors <= 10)
                            $display("FAIL decode: unit %0d off is not the complement of on", k);
                    end
                end
                checked++;
            end
        end

        // Show one group of each kind for the log
        coarse = 3'b000; {prop, fine} = 7'b1101101; #10;
        $display("decode: coarse 000 prop 1 fine 45 on %043b", on_units);
        coarse = 3'b110; #10;
        $display("decode: coarse 110 prop 1 fine 45 on %043b", on_units);

        $display("decode: %0d settings checked", checked);
        if (errors == 0 && checked == 1024) $display("PASS decode");
        else $display("FAIL decode with %0d errors", errors);
        $finish(0);
    end

endmodule
