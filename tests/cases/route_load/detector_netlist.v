module readout (hit);
 output hit;
 wire \sense[0] ;
 wire ref4_sense;
 wire ref1_sense;
 wire \leaf[0] ;
 wire low0;
 wire low1;
 wire low2;

 psc12_array sense0 (.X(\sense[0] ),
    .A(low0));
 psc4_x1 ref_psc4 (.X(ref4_sense),
    .A(low1));
 psc_x1 ref_psc1 (.X(ref1_sense),
    .A(low2));
 sg13g2_or2_1 leaf_sense0 (.X(\leaf[0] ),
    .B(low0),
    .A(\sense[0] ));
 sg13g2_or2_1 leaf_ref4 (.X(hit),
    .B(low1),
    .A(ref4_sense));
 sg13g2_or2_1 leaf_ref1 (.X(),
    .B(low2),
    .A(ref1_sense));
endmodule
