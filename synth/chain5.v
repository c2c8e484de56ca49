// Five inverter stages in a row. Each stage is its own module held by keep_hierarchy,
// so opt and abc cannot fold pairs of inversions before the stage is mapped onto the cell.
(* keep_hierarchy *)
module chain5_stage (
  input  a,
  output y
);
  assign y = ~a;
endmodule

module chain5 (
  input  a,
  output y
);
  wire s1, s2, s3, s4;
  chain5_stage stage1 (.a(a),  .y(s1));
  chain5_stage stage2 (.a(s1), .y(s2));
  chain5_stage stage3 (.a(s2), .y(s3));
  chain5_stage stage4 (.a(s3), .y(s4));
  chain5_stage stage5 (.a(s4), .y(y));
endmodule
