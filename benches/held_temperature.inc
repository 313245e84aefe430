* HELD CODE: MOVE TO THE OTHER END OF THE TEMPERATURE RANGE
* Control-block lines, after the trim search. A part trimmed warm is cooled to
* -40 C and one trimmed cold is heated to 105 C; the deck has node temperature.
set held_temp = -40
if v(temperature) < 27
  set held_temp = 105
end
option temp=$held_temp
echo "held at $held_temp C"
