* Column multiplexer, PMOS read pass and NMOS write pass
* The bodies are ports, so that the drawn column can put them on the nets behind its ties.
.subckt column_mux bl blb rd rdb wr wrb rsel_n wsel vdd vss well sub
Xrbl bl rsel_n rd well sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u      ; passes a small swing near vdd, read pair is only 5 fF
Xrblb blb rsel_n rdb well sg13_lv_pmos w=0.60u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   ; matched to the true side
Xwbl bl wsel wr sub sg13_lv_nmos w=2.00u l=0.13u ng=2 as=0.680p ad=0.380p ps=5.36u pd=2.76u        ; half the low line's drop against a flipping short cell at sf; bitline on the shared drain
Xwblb blb wsel wrb sub sg13_lv_nmos w=2.00u l=0.13u ng=2 as=0.680p ad=0.380p ps=5.36u pd=2.76u     ; matched to the true side
.ends column_mux
