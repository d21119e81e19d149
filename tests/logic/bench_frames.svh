// Frame file reader and output checks

// A frame file holds one line per event:
//   R                                   pulse RSTB
//   F sign done q x y valid ovr code m check_m
// with every field in hexadecimal and x, y packed as [8:0][7:0].

string           kind;
int              file;
int              line_number = 0;
int              frames = 0;
int              failures = 0;
int              unknowns = 0;
logic            frame_sign, frame_done, want_valid, want_ovr, check_m;
logic [80:0]     frame_q;
logic [8:0][7:0] frame_x, frame_y;
logic [7:0]      want_code;
logic [11:0]     want_m;
logic [21:0]     observed;

// Icarus misjudges $isunknown of a concatenation, so the outputs are gathered first.
assign observed = {code, valid, ovr, m};

task automatic open_frames();
  string path;
  if (!$value$plusargs("frames=%s", path)) $fatal(1, "no +frames=FILE given");
  file = $fopen(path, "r");
  if (file == 0) $fatal(1, "cannot open frame file %s", path);
endtask

function automatic bit next_line();
  line_number++;
  return $fscanf(file, " %s", kind) == 1;
endfunction

task automatic read_frame();
  int fields;
  if (kind != "F") $fatal(1, "line %0d: unknown kind %s", line_number, kind);
  fields = $fscanf(file, " %h %h %h %h %h %h %h %h %h %h", frame_sign, frame_done,
                   frame_q, frame_x, frame_y, want_valid, want_ovr, want_code, want_m,
                   check_m);
  if (fields != 10) $fatal(1, "line %0d: %0d fields read, 10 expected", line_number, fields);
endtask

int              notes = 0;
bit              wrong;

// Print the first differences, and count each frame once in failures
task automatic fail(input string what);
  wrong = 1'b1;
  notes++;
  if (notes <= 20) $display("line %0d: %s", line_number, what);
endtask

// Clear the logic and check that every output is known and zero
task automatic apply_reset();
  #1 rstb = 1'b0;
  #1;
  if ($isunknown(observed)) begin
    unknowns++;
    $display("line %0d: unknown output after RSTB", line_number);
  end else if (observed != '0) begin
    fail("output not cleared by RSTB");
    failures++;
  end
  #1 rstb = 1'b1;
  #1;
endtask

// Read the frame on the rising CLK and compare the registered outputs
task automatic clock_frame();
  #1 clk = 1'b1;
  #1;
  frames++;
  if ($isunknown(observed)) begin
    unknowns++;
    $display("line %0d: unknown output %b", line_number, observed);
  end else begin
    wrong = 1'b0;
    if (valid !== want_valid)
      fail($sformatf("VALID %0d, expected %0d", valid, want_valid));
    if (code !== want_code)
      fail($sformatf("CODE %0d, expected %0d", $signed(code), $signed(want_code)));
    if (ovr !== want_ovr)
      fail($sformatf("OVR %0d, expected %0d", ovr, want_ovr));
    if (check_m && m !== want_m)
      fail($sformatf("M %0d, expected %0d", m, want_m));
    if (wrong) failures++;
  end
  #1 clk = 1'b0;
endtask

task automatic report(input string name);
  $display("%s: %0d frames, %0d failures, %0d unknown", name, frames, failures, unknowns);
endtask
