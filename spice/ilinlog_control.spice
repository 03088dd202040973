* ==============================================================================
* ilinlog_control.spice    pin receivers, sequencer and control drivers
* ==============================================================================

* Included inside the body of each top level, after its core, so the nets
* bias_en, pre and fast and the pins clk, pd and ready are the top's own.

* ------------------------------------------------------------------------------
* Pin receivers
* ------------------------------------------------------------------------------

xrx_clk clk vss vss vddd vddd clk_rx sky130_fd_sc_hd__buf_2
xrx_pd  pd  vss vss vddd vddd pd_rx  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Wake-up sequencer
* ------------------------------------------------------------------------------

abridge_in  [clk_rx pd_rx] [clk_d pd_d] ilinlog_adc
asequencer  [clk_d pd_d] [bias_en_d pre_d fast_d ready_d] wake_sequencer_cosim
abridge_out [bias_en_d pre_d fast_d ready_d] [bias_en_l pre_l fast_l ready_l] ilinlog_dac

* ------------------------------------------------------------------------------
* Control drivers
* ------------------------------------------------------------------------------

* The bridge outputs are ideal levels, so every control is rebuilt by a kit
* buffer on VDDD before it reaches an analog gate or the READY pin.
xdrv_en    bias_en_l vss vss vddd vddd bias_en sky130_fd_sc_hd__buf_2
xdrv_pre   pre_l     vss vss vddd vddd pre     sky130_fd_sc_hd__buf_2
xdrv_fast  fast_l    vss vss vddd vddd fast    sky130_fd_sc_hd__buf_2
xdrv_ready ready_l   vss vss vddd vddd ready   sky130_fd_sc_hd__buf_2
