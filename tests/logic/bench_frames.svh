// Frame file reader and output checks

// A frame file holds one line per event:
//   R                                   pulse RSTB
//   F sign done q x y valid ovr code m check_m
// with every field in hexadecimal and x, y packed as [8:0][7:0]. The outputs
// of a frame are expected one CLK after the frame is read.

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

// Expected outputs of the frame read at the last CLK, which appear at the next
bit              pending = 1'b0;
int              pending_line;
logic            pending_valid, pending_ovr, pending_check_m;
logic [7:0]      pending_code;
logic [11:0]     pending_m;

// Print the first differences, and count each frame once in failures
task automatic fail(input string what);
  wrong = 1'b1;
  notes++;
  if (notes <= 20) $display("line %0d: %s", pending_line, what);
endtask

// Compare the registered outputs with those expected of the pending frame
task automatic check_pending();
  frames++;
  if ($isunknown(observed)) begin
    unknowns++;
    $display("line %0d: unknown output %b", pending_line, observed);
  end else begin
    wrong = 1'b0;
    if (valid !== pending_valid)
      fail($sformatf("VALID %0d, expected %0d", valid, pending_valid));
    if (code !== pending_code)
      fail($sformatf("CODE %0d, expected %0d", $signed(code), $signed(pending_code)));
    if (ovr !== pending_ovr)
      fail($sformatf("OVR %0d, expected %0d", ovr, pending_ovr));
    if (pending_check_m && m !== pending_m)
      fail($sformatf("M %0d, expected %0d", m, pending_m));
    if (wrong) failures++;
  end
  pending = 1'b0;
endtask

// Read the frame on the rising CLK and check the frame read one CLK earlier
task automatic clock_frame();
  #1 clk = 1'b1;
  #1;
  if (pending) check_pending();
  pending = 1'b1;
  pending_line = line_number;
  {pending_valid, pending_ovr, pending_code, pending_m, pending_check_m} =
      {want_valid, want_ovr, want_code, want_m, check_m};
  #1 clk = 1'b0;
endtask

// Clock once more with the inputs unchanged to bring out the last frame
task automatic flush();
  if (pending) begin
    #1 clk = 1'b1;
    #1 check_pending();
    #1 clk = 1'b0;
  end
endtask

// Clear the logic and check that every output is known and zero
task automatic apply_reset();
  flush();
  #1 rstb = 1'b0;
  #1;
  if ($isunknown(observed)) begin
    unknowns++;
    $display("line %0d: unknown output after RSTB", line_number);
  end else if (observed != '0) begin
    notes++;
    if (notes <= 20) $display("line %0d: output not cleared by RSTB", line_number);
    failures++;
  end
  #1 rstb = 1'b1;
  #1;
endtask

task automatic report(input string name);
  flush();
  $display("%s: %0d frames, %0d failures, %0d unknown", name, frames, failures, unknowns);
endtask
