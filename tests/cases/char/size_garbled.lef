# A LEF macro whose SIZE line lacks BY, for the area reader's refusal
MACRO t_inv
  CLASS CORE ;
  SIZE 1.38 5.44 ;
END t_inv
