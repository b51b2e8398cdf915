# lz_dtc with the load switch below its capacitor

## Seen

To cut the weight error of the coarse segments under mismatch, every switched load of lz_dtc was rebuilt with the capacitor on the line node and the nmos switch between its bottom plate and ground, so that the switch conducts with its full gate drive. At tt the dtc testbench then stopped in its second run with 'Transient op failed, timestep too small' after every gmin and source stepping had failed, and with a .nodeset of 0 V on the bottom plates its first run ended in NaN instead. With `.options noopiter` on its own line both runs completed (the option written at the end of the rshunt line did not help).

Once it ran, the block gave a step of 1.41 ps (1.16 ps before), an INL of 11.4 ps and 41.5 CPU s for the bench against 29 s at the same load. The boundary steps of seeds 1 to 4 moved by −9.4 to +12.7 ps against the nominal block, about 5 DTC steps rms against about 6 before.

## Cause

The bottom plate of a switched-off load is held only by the off switch, which makes the operating point badly conditioned. The spread of the boundary steps is shared between the switch, the driver of the loaded stage and the input inverter of the next stage, so a switch at full gate drive removes only its own part (doc/failures/dtc-mismatch-inl.md).

## Fix

Not kept: lz_dtc keeps its switch between the line node and the capacitor. The gaps that the mismatch leaves are handled by lifting lz_ctrl's code table (doc/failures/model-dtc-residue-gap.md).
