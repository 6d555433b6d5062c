# Calibration port

A current forced at BOLA divides between MI and the active bolometer, so only about two thirds of it reached S at 27 C and the share moved with temperature. A trim taken that way picks the wrong code.

The column gains the port CAL. The calibration device MC (1/1 um NMOS) joins S to CAL with its gate on VGI and stays connected. With CAL open it carries only the junction current of its own source. The bench current source of every signal line and the trim currents enter through CAL.
