`timescale 1ns/1ps
module readout_tb;

  reg test_pulse = 1'b0;
  reg ref_in = 1'b0;
  reg rst_n = 1'b0;
  wire ref1, ref4, refd, hit;
  wire [1:0] rung;
  wire [7:0] count;

  readout dut (.test_pulse(test_pulse), .ref_in(ref_in), .rst_n(rst_n),
               .ref1(ref1), .ref4(ref4), .refd(refd), .hit(hit), .rung(rung), .count(count));

  real tolerance, boundary1, boundary2, limit;
  real hit_rise, ref1_rise, ref1_fall, ref4_rise, ref4_fall, refd_rise, refd_fall, ref_in_rise, ref_in_fall;
  real expected_width;
  integer hits = 0;
  integer expected_hits = 0;
  integer expected_count = 0;
  integer checks = 0;
  integer failures = 0;
  reg watching = 1'b0;
  reg [8*256-1:0] cases_path;
  reg [8*256-1:0] line;
  reg [8*32-1:0] keyword;
  reg [8*8-1:0] pattern, counted;
  integer position, matched;
  integer file, status, repeats, index, line_number;
  real width, gap;

  task check(input condition, input [8*96-1:0] what);
    begin
      checks = checks + 1;
      if (!condition) begin
        failures = failures + 1;
        $display("FAIL at %0.3f ns, line %0d: %0s", $realtime, line_number, what);
      end
    end
  endtask

  // every hit must be as wide as its test pulse; the sensing outputs start unknown and
  // settle only after the psc12_array fall delay, so hits are watched once reset has settled
  always @(posedge hit) hit_rise = $realtime;
  always @(negedge hit) if (watching) begin
    hits = hits + 1;
    check($realtime - hit_rise > expected_width - tolerance && $realtime - hit_rise < expected_width + tolerance,
          "hit width differs from the test pulse");
  end

  always @(posedge ref1) ref1_rise = $realtime;
  always @(negedge ref1) ref1_fall = $realtime;
  always @(posedge ref4) ref4_rise = $realtime;
  always @(negedge ref4) ref4_fall = $realtime;
  always @(posedge refd) refd_rise = $realtime;
  always @(negedge refd) refd_fall = $realtime;
  always @(posedge ref_in) ref_in_rise = $realtime;
  always @(negedge ref_in) ref_in_fall = $realtime;

  initial begin
    if (!$value$plusargs("cases=%s", cases_path)) begin
      $display("RESULT ERROR no +cases file");
      $finish;
    end
    if (!$value$plusargs("tolerance=%f", tolerance)) tolerance = 0.05;
    if (!$value$plusargs("boundary1=%f", boundary1)) boundary1 = 0.0;
    if (!$value$plusargs("boundary2=%f", boundary2)) boundary2 = 0.0;
    file = $fopen(cases_path, "r");
    if (file == 0) begin
      $display("RESULT ERROR cannot open %0s", cases_path);
      $finish;
    end

    line_number = 0;
    #100 rst_n = 1'b1;
    #20 watching = 1'b1;
    check(count === 8'd0, "count is not zero after reset");
    check(hit === 1'b0 && ref1 === 1'b0 && ref4 === 1'b0 && refd === 1'b0 && rung === 2'b00,
          "outputs are not low after reset");

    while (!$feof(file)) begin
      line = 0;
      status = $fgets(line, file);
      line_number = line_number + 1;
      keyword = 0;
      status = $sscanf(line, "%s", keyword);
      if (status <= 0) begin
        // end of file
      end else if (keyword == "pulses") begin
        status = $sscanf(line, "%s %d %f %f", keyword, repeats, width, gap);
        if (status != 4 || repeats < 1 || width <= 0 || gap <= 0) begin
          $display("RESULT ERROR line %0d: cannot read '%0s'", line_number, line);
          $finish;
        end
        expected_width = width;
        for (index = 0; index < repeats; index = index + 1) begin
          test_pulse = 1'b1;
          #(width) test_pulse = 1'b0;
          #(gap);
        end
        expected_hits = expected_hits + repeats;
        expected_count = (expected_count + repeats) % 256;
        check(hits == expected_hits, "hit count differs from the pulses sent");
        check(count === expected_count, "counter differs from the pulses sent");
        $display("pulses %0d of %0.3f ns: hits %0d, count %0d", repeats, width, hits, count);
      end else if (keyword == "boundary") begin
        // one pulse at a share of a rung's range boundary of the corner that runs; + checks that
        // the counter counts it, - leaves the counter to the pulses cases, because the commit delay
        // removes a hit about as narrow as itself
        status = $sscanf(line, "%s %d %f %s", keyword, index, width, counted);
        limit = index == 1 ? boundary1 : index == 2 ? boundary2 : 0.0;
        if (status != 4 || width <= 0 || limit <= 0 || (counted != "+" && counted != "-")) begin
          $display("RESULT ERROR line %0d: cannot read '%0s', or no +boundary%0d", line_number, line, index);
          $finish;
        end
        expected_width = width * limit;
        test_pulse = 1'b1;
        #(expected_width) test_pulse = 1'b0;
        #(20);
        expected_hits = expected_hits + 1;
        check(hits == expected_hits, "hit count differs from the pulses sent");
        if (counted == "+") begin
          expected_count = (expected_count + 1) % 256;
          check(count === expected_count, "counter differs from the pulses sent");
        end else begin
          expected_count = count;
        end
        $display("boundary pulse of %0.3f ns at rung %0d: hits %0d, count %0d, rung %b", expected_width, index,
                 hits, count, rung);
      end else if (keyword == "reset") begin
        rst_n = 1'b0;
        #10;
        check(count === 8'd0 && rung === 2'b00, "count or rung is not zero under reset");
        rst_n = 1'b1;
        #10;
        expected_count = 0;
      end else if (keyword == "rung") begin
        // rung 2 first, as the bus prints; - leaves a rung unchecked
        status = $sscanf(line, "%s %s", keyword, pattern);
        if (status != 2) begin
          $display("RESULT ERROR line %0d: cannot read '%0s'", line_number, line);
          $finish;
        end
        matched = 1;
        for (position = 0; position < 2; position = position + 1) begin
          if (pattern[8*position +: 8] == "1" && rung[position] !== 1'b1) matched = 0;
          if (pattern[8*position +: 8] == "0" && rung[position] !== 1'b0) matched = 0;
        end
        check(matched, "rung differs from the pulses sent");
        $display("rung %b", rung);
      end else if (keyword == "ref") begin
        status = $sscanf(line, "%s %f %f", keyword, width, gap);
        if (status != 3 || width <= 0 || gap <= 0) begin
          $display("RESULT ERROR line %0d: cannot read '%0s'", line_number, line);
          $finish;
        end
        ref_in = 1'b1;
        #(width) ref_in = 1'b0;
        #(gap);
        check(ref1 === 1'b0, "ref1 did not return low");
        check(ref1_fall - ref1_rise > width + tolerance && ref1_fall > ref_in_fall,
              "ref1 is not stretched beyond the ref_in pulse");
        check(ref4 === 1'b0, "ref4 did not return low");
        check(ref4_fall - ref4_rise > width + tolerance && ref4_fall > ref_in_fall,
              "ref4 is not stretched beyond the ref_in pulse");
        check(refd === 1'b0, "refd did not return low");
        check(refd_rise > ref_in_rise && refd_fall - refd_rise > width - tolerance
              && refd_fall - refd_rise < width + tolerance, "refd is not the ref_in pulse delayed");
        check(hit === 1'b0 && hits == expected_hits, "ref_in reached hit");
        $display("ref %0.3f ns: ref1 high for %0.3f ns, ref4 high for %0.3f ns, refd high for %0.3f ns after %0.3f ns",
                 width, ref1_fall - ref1_rise, ref4_fall - ref4_rise, refd_fall - refd_rise, refd_rise - ref_in_rise);
      end else begin
        $display("RESULT ERROR line %0d: unknown case '%0s'", line_number, keyword);
        $finish;
      end
    end
    $fclose(file);

    if (checks == 0) $display("RESULT ERROR no checks ran");
    else if (failures == 0) $display("RESULT PASS %0d checks", checks);
    else $display("RESULT FAIL %0d of %0d checks", failures, checks);
    $finish;
  end

endmodule
