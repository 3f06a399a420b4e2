* ==============================================================================
* ota_gb.spice -- gain-boosted OTA core with its boosters
* ==============================================================================

* ------------------------------------------------------------------------------
* Core with every booster loop open at a port pair
* ------------------------------------------------------------------------------
* Each booster output (..O) and the cascode gate it drives (..I) are separate
* ports here, and so are each common-mode amplifier's output and the load gates
* it controls, so that a testbench can break any of the four loops in the real
* network. ota_gb below joins them.

.subckt ota_gb_open VDDA VSSA INP INN OUTP OUTN CMC VBT VBN VBP VCN VCP
+ GNPO GNNO GNPI GNNI GPPO GPNO GPPI GPNI BPCMO BPCMI BNCMO BNCMI

xcore VDDA VSSA INP INN OUTP OUTN CMC VBT VBN VBP
+ SNP SNN GNPI GNNI SPP SPN GPPI GPNI ota

* boostp senses the NMOS cascode sources and drives their gates: SNP
* to GNPO and SNN to GNNO, inverting, so each cascode has its own
* source fed back to its gate
xboostp VDDA VSSA SNP SNN GNPO GNNO VCN BPCMO BPCMI VBP VBN boostp

* boostn senses the PMOS cascode sources and drives their gates: SPP
* to GPPO and SPN to GPNO, inverting
xboostn VDDA VSSA SPP SPN GPPO GPNO VCP BNCMO BNCMI VBP VBN boostn

* route loads between the separately drawn blocks
cr_snp SNP   VSSA 10f
cr_snn SNN   VSSA 10f
cr_gnp GNPO  VSSA 10f
cr_gnn GNNO  VSSA 10f
cr_spp SPP   VSSA 10f
cr_spn SPN   VSSA 10f
cr_gpp GPPO  VSSA 10f
cr_gpn GPNO  VSSA 10f
cr_bpc BPCMO VSSA 10f
cr_bnc BNCMO VSSA 10f

.ends ota_gb_open

* ------------------------------------------------------------------------------
* Gain-boosted OTA
* ------------------------------------------------------------------------------

.subckt ota_gb VDDA VSSA INP INN OUTP OUTN CMC VBT VBN VBP VCN VCP

xopen VDDA VSSA INP INN OUTP OUTN CMC VBT VBN VBP VCN VCP
+ GNP GNN GNP GNN GPP GPN GPP GPN BPCM BPCM BNCM BNCM ota_gb_open

.ends ota_gb
