# runs cellgen with ARGS (a ;-list) and passes when it exits with status 1 and its error
# output matches EXPECT; a crash or a zero status fails
execute_process(COMMAND ${CELLGEN} ${ARGS} RESULT_VARIABLE status ERROR_VARIABLE errors OUTPUT_QUIET)
if(NOT status STREQUAL "1")
  message(FATAL_ERROR "cellgen exited with '${status}', expected 1:\n${errors}")
endif()
if(NOT errors MATCHES "${EXPECT}")
  message(FATAL_ERROR "cellgen's errors do not mention '${EXPECT}':\n${errors}")
endif()
