if (SMALL == 0) begin
  miller = 2.65e-12;
  miller + 1;
end
