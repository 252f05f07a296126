# Start-up reference error of 4.2 % at ff_hot

With Nx=1 core units the bias reference read 4.2 % above Vt ln(M)/R at ff_hot, close to the 5 % that the start-up row allows.

Cause: the model's emitter resistance and its ideality factor of 1.018, which rises with temperature, both inflate Delta-Vbe.

Fix: Nx=2 core units halve the emitter-resistance share. The error is now 3.8 % at ff_hot. The ideality share, about 2.7 % at 85 C, is a property of the device and stays.

The figures here are schematic figures from DC and supply-ramp decks of the bias cell with stand-in loads, run outside the project and not kept, except the start-up errors, which the startup bench gives.
