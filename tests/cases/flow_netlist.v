module gvs_decoder (g_off,
    load,
    rst_n,
    g);
 output [0:0] g_off;
 input load;
 input rst_n;
 input [0:0] g;

 wire \delay[0].tap[0] ;
 wire \delay[0].tap[1] ;
 wire \delay[0].tap[2] ;
 wire \code_late[0] ;
 wire \driver[0].line_n ;
 wire _035_;

 sg13g2_dlygate4sd3_1 \delay[0].stage_cell[0].delay_cell  (.A(\delay[0].tap[0] ),
    .X(\delay[0].tap[1] ));
 sg13g2_dlygate4sd3_1 \delay[0].stage_cell[1].delay_cell  (.A(\delay[0].tap[1] ),
    .X(\delay[0].tap[2] ));
 sg13g2_dlygate4sd3_1 \delay[0].stage_cell[2].delay_cell  (.A(\delay[0].tap[2] ),
    .X(\code_late[0] ));
 sg13g2_inv_1 _101_ (.A(\delay[0].tap[0] ),
    .Y(_035_));
 sg13g2_nor2_1 \driver[0].merge  (.A(_035_),
    .B(\code_late[0] ),
    .Y(\driver[0].line_n ));
 sg13g2_inv_8 \driver[0].drive  (.A(\driver[0].line_n ),
    .Y(g_off[0]));
 sg13g2_dfrbpq_1 \gain_code[0]$_DFF_PN0_  (.D(g[0]),
    .RESET_B(rst_n),
    .Q(\delay[0].tap[0] ),
    .CLK(load));
endmodule
