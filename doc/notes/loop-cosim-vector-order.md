# d_cosim vector order

In the first behavioural loop the divider never produced an edge. d_cosim maps the first node of an instance's vector to the most significant bit of the Verilog port, and the deck listed the nodes least significant first, so the oscillator drove the reset input. The decks now list every vector MSB first, with a comment at the instance.
