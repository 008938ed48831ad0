* StrongARM comparator

.subckt comparator VDD VSS CLK INP INN OUT

* Input pair
* hv devices because both gates sit at 1.5 to 1.8 V; a wide pair keeps the offset down
XMINP DRAIN_P INP TAIL VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMINN DRAIN_N INN TAIL VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Tail switch
* 1 um resolves 2 mV in under 1 ns at tt
XMTAIL TAIL CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Cross-coupled latch
* small devices, since each node drives only one inverter
XMLNP LATCH_P LATCH_N DRAIN_P VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLNN LATCH_N LATCH_P DRAIN_N VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLPP LATCH_P LATCH_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMLPN LATCH_N LATCH_P VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* Reset
* narrow devices: reset has most of a half period;
* the drains of the input pair are reset too, which also keeps TAIL at or below VDD
XMRLP LATCH_P CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRLN LATCH_N CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRDP DRAIN_P CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRDN DRAIN_N CLK VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* Latch buffers
* inverters load both latch nodes alike whatever the hold latch stores; gates of the hold latch
* itself would favour the stored decision
XSET SET LATCH_P VDD VSS sg13g2_inv_1
XRESET RESET LATCH_N VDD VSS sg13g2_inv_1

* Hold latch
XOUT OUT RESET OUT_N VDD VSS sg13g2_nor2_1
XOUTN OUT_N SET OUT VDD VSS sg13g2_nor2_1

* Wire loads, estimated
C_TAIL TAIL VSS 1f
C_LATCH_P LATCH_P VSS 1f
C_LATCH_N LATCH_N VSS 1f

.ends comparator
